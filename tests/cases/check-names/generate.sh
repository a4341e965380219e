#!/bin/sh
# writes ports-only.spice and comments-only.spice: every labelled node of dac11
# (two channels of 63 unary cells and 4 binary branches) but none as a node of an element
set -eu
cd "$(dirname "$0")"

names() {
	for channel in A B; do
		cell=0
		while [ $cell -lt 63 ]; do
			echo "SRC_${channel}${cell}_0 SRC_${channel}${cell}_1 X_${channel}${cell}"
			cell=$((cell + 1))
		done
		for bit in 0 1 2 3; do
			echo "SRC_${channel}_B${bit} X_${channel}_B${bit}"
		done
	done
}

{
	echo "* every labelled node as a port of the subcircuit only, written by generate.sh"
	echo ".subckt dac_matrix VSS"
	names | sed 's/^/+ /'
	echo "X0 n1 n2 VSS VSS sg13_lv_nmos w=1.12u l=10u"
	echo ".ends dac_matrix"
} > ports-only.spice

{
	echo "* every labelled node in an inline comment only, written by generate.sh"
	echo ".subckt dac_matrix VSS"
	line=0
	names | while read -r group; do
		case $((line % 3)) in
		0) echo "R$line n$line VSS 1.5 ; $group" ;;
		1) echo "C$line n$line VSS 1e-15 \$ $group" ;;
		2) echo "X$line n$line VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // $group" ;;
		esac
		line=$((line + 1))
	done
	echo ".ends dac_matrix"
} > comments-only.spice
