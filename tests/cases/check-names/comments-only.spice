* every labelled node in an inline comment only, written by generate.sh
.subckt dac_matrix VSS
R0 n0 VSS 1.5 ; SRC_A0_0 SRC_A0_1 X_A0
C1 n1 VSS 1e-15 $ SRC_A1_0 SRC_A1_1 X_A1
X2 n2 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A2_0 SRC_A2_1 X_A2
R3 n3 VSS 1.5 ; SRC_A3_0 SRC_A3_1 X_A3
C4 n4 VSS 1e-15 $ SRC_A4_0 SRC_A4_1 X_A4
X5 n5 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A5_0 SRC_A5_1 X_A5
R6 n6 VSS 1.5 ; SRC_A6_0 SRC_A6_1 X_A6
C7 n7 VSS 1e-15 $ SRC_A7_0 SRC_A7_1 X_A7
X8 n8 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A8_0 SRC_A8_1 X_A8
R9 n9 VSS 1.5 ; SRC_A9_0 SRC_A9_1 X_A9
C10 n10 VSS 1e-15 $ SRC_A10_0 SRC_A10_1 X_A10
X11 n11 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A11_0 SRC_A11_1 X_A11
R12 n12 VSS 1.5 ; SRC_A12_0 SRC_A12_1 X_A12
C13 n13 VSS 1e-15 $ SRC_A13_0 SRC_A13_1 X_A13
X14 n14 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A14_0 SRC_A14_1 X_A14
R15 n15 VSS 1.5 ; SRC_A15_0 SRC_A15_1 X_A15
C16 n16 VSS 1e-15 $ SRC_A16_0 SRC_A16_1 X_A16
X17 n17 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A17_0 SRC_A17_1 X_A17
R18 n18 VSS 1.5 ; SRC_A18_0 SRC_A18_1 X_A18
C19 n19 VSS 1e-15 $ SRC_A19_0 SRC_A19_1 X_A19
X20 n20 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A20_0 SRC_A20_1 X_A20
R21 n21 VSS 1.5 ; SRC_A21_0 SRC_A21_1 X_A21
C22 n22 VSS 1e-15 $ SRC_A22_0 SRC_A22_1 X_A22
X23 n23 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A23_0 SRC_A23_1 X_A23
R24 n24 VSS 1.5 ; SRC_A24_0 SRC_A24_1 X_A24
C25 n25 VSS 1e-15 $ SRC_A25_0 SRC_A25_1 X_A25
X26 n26 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A26_0 SRC_A26_1 X_A26
R27 n27 VSS 1.5 ; SRC_A27_0 SRC_A27_1 X_A27
C28 n28 VSS 1e-15 $ SRC_A28_0 SRC_A28_1 X_A28
X29 n29 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A29_0 SRC_A29_1 X_A29
R30 n30 VSS 1.5 ; SRC_A30_0 SRC_A30_1 X_A30
C31 n31 VSS 1e-15 $ SRC_A31_0 SRC_A31_1 X_A31
X32 n32 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A32_0 SRC_A32_1 X_A32
R33 n33 VSS 1.5 ; SRC_A33_0 SRC_A33_1 X_A33
C34 n34 VSS 1e-15 $ SRC_A34_0 SRC_A34_1 X_A34
X35 n35 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A35_0 SRC_A35_1 X_A35
R36 n36 VSS 1.5 ; SRC_A36_0 SRC_A36_1 X_A36
C37 n37 VSS 1e-15 $ SRC_A37_0 SRC_A37_1 X_A37
X38 n38 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A38_0 SRC_A38_1 X_A38
R39 n39 VSS 1.5 ; SRC_A39_0 SRC_A39_1 X_A39
C40 n40 VSS 1e-15 $ SRC_A40_0 SRC_A40_1 X_A40
X41 n41 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A41_0 SRC_A41_1 X_A41
R42 n42 VSS 1.5 ; SRC_A42_0 SRC_A42_1 X_A42
C43 n43 VSS 1e-15 $ SRC_A43_0 SRC_A43_1 X_A43
X44 n44 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A44_0 SRC_A44_1 X_A44
R45 n45 VSS 1.5 ; SRC_A45_0 SRC_A45_1 X_A45
C46 n46 VSS 1e-15 $ SRC_A46_0 SRC_A46_1 X_A46
X47 n47 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A47_0 SRC_A47_1 X_A47
R48 n48 VSS 1.5 ; SRC_A48_0 SRC_A48_1 X_A48
C49 n49 VSS 1e-15 $ SRC_A49_0 SRC_A49_1 X_A49
X50 n50 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A50_0 SRC_A50_1 X_A50
R51 n51 VSS 1.5 ; SRC_A51_0 SRC_A51_1 X_A51
C52 n52 VSS 1e-15 $ SRC_A52_0 SRC_A52_1 X_A52
X53 n53 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A53_0 SRC_A53_1 X_A53
R54 n54 VSS 1.5 ; SRC_A54_0 SRC_A54_1 X_A54
C55 n55 VSS 1e-15 $ SRC_A55_0 SRC_A55_1 X_A55
X56 n56 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A56_0 SRC_A56_1 X_A56
R57 n57 VSS 1.5 ; SRC_A57_0 SRC_A57_1 X_A57
C58 n58 VSS 1e-15 $ SRC_A58_0 SRC_A58_1 X_A58
X59 n59 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A59_0 SRC_A59_1 X_A59
R60 n60 VSS 1.5 ; SRC_A60_0 SRC_A60_1 X_A60
C61 n61 VSS 1e-15 $ SRC_A61_0 SRC_A61_1 X_A61
X62 n62 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A62_0 SRC_A62_1 X_A62
R63 n63 VSS 1.5 ; SRC_A_B0 X_A_B0
C64 n64 VSS 1e-15 $ SRC_A_B1 X_A_B1
X65 n65 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_A_B2 X_A_B2
R66 n66 VSS 1.5 ; SRC_A_B3 X_A_B3
C67 n67 VSS 1e-15 $ SRC_B0_0 SRC_B0_1 X_B0
X68 n68 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B1_0 SRC_B1_1 X_B1
R69 n69 VSS 1.5 ; SRC_B2_0 SRC_B2_1 X_B2
C70 n70 VSS 1e-15 $ SRC_B3_0 SRC_B3_1 X_B3
X71 n71 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B4_0 SRC_B4_1 X_B4
R72 n72 VSS 1.5 ; SRC_B5_0 SRC_B5_1 X_B5
C73 n73 VSS 1e-15 $ SRC_B6_0 SRC_B6_1 X_B6
X74 n74 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B7_0 SRC_B7_1 X_B7
R75 n75 VSS 1.5 ; SRC_B8_0 SRC_B8_1 X_B8
C76 n76 VSS 1e-15 $ SRC_B9_0 SRC_B9_1 X_B9
X77 n77 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B10_0 SRC_B10_1 X_B10
R78 n78 VSS 1.5 ; SRC_B11_0 SRC_B11_1 X_B11
C79 n79 VSS 1e-15 $ SRC_B12_0 SRC_B12_1 X_B12
X80 n80 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B13_0 SRC_B13_1 X_B13
R81 n81 VSS 1.5 ; SRC_B14_0 SRC_B14_1 X_B14
C82 n82 VSS 1e-15 $ SRC_B15_0 SRC_B15_1 X_B15
X83 n83 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B16_0 SRC_B16_1 X_B16
R84 n84 VSS 1.5 ; SRC_B17_0 SRC_B17_1 X_B17
C85 n85 VSS 1e-15 $ SRC_B18_0 SRC_B18_1 X_B18
X86 n86 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B19_0 SRC_B19_1 X_B19
R87 n87 VSS 1.5 ; SRC_B20_0 SRC_B20_1 X_B20
C88 n88 VSS 1e-15 $ SRC_B21_0 SRC_B21_1 X_B21
X89 n89 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B22_0 SRC_B22_1 X_B22
R90 n90 VSS 1.5 ; SRC_B23_0 SRC_B23_1 X_B23
C91 n91 VSS 1e-15 $ SRC_B24_0 SRC_B24_1 X_B24
X92 n92 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B25_0 SRC_B25_1 X_B25
R93 n93 VSS 1.5 ; SRC_B26_0 SRC_B26_1 X_B26
C94 n94 VSS 1e-15 $ SRC_B27_0 SRC_B27_1 X_B27
X95 n95 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B28_0 SRC_B28_1 X_B28
R96 n96 VSS 1.5 ; SRC_B29_0 SRC_B29_1 X_B29
C97 n97 VSS 1e-15 $ SRC_B30_0 SRC_B30_1 X_B30
X98 n98 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B31_0 SRC_B31_1 X_B31
R99 n99 VSS 1.5 ; SRC_B32_0 SRC_B32_1 X_B32
C100 n100 VSS 1e-15 $ SRC_B33_0 SRC_B33_1 X_B33
X101 n101 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B34_0 SRC_B34_1 X_B34
R102 n102 VSS 1.5 ; SRC_B35_0 SRC_B35_1 X_B35
C103 n103 VSS 1e-15 $ SRC_B36_0 SRC_B36_1 X_B36
X104 n104 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B37_0 SRC_B37_1 X_B37
R105 n105 VSS 1.5 ; SRC_B38_0 SRC_B38_1 X_B38
C106 n106 VSS 1e-15 $ SRC_B39_0 SRC_B39_1 X_B39
X107 n107 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B40_0 SRC_B40_1 X_B40
R108 n108 VSS 1.5 ; SRC_B41_0 SRC_B41_1 X_B41
C109 n109 VSS 1e-15 $ SRC_B42_0 SRC_B42_1 X_B42
X110 n110 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B43_0 SRC_B43_1 X_B43
R111 n111 VSS 1.5 ; SRC_B44_0 SRC_B44_1 X_B44
C112 n112 VSS 1e-15 $ SRC_B45_0 SRC_B45_1 X_B45
X113 n113 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B46_0 SRC_B46_1 X_B46
R114 n114 VSS 1.5 ; SRC_B47_0 SRC_B47_1 X_B47
C115 n115 VSS 1e-15 $ SRC_B48_0 SRC_B48_1 X_B48
X116 n116 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B49_0 SRC_B49_1 X_B49
R117 n117 VSS 1.5 ; SRC_B50_0 SRC_B50_1 X_B50
C118 n118 VSS 1e-15 $ SRC_B51_0 SRC_B51_1 X_B51
X119 n119 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B52_0 SRC_B52_1 X_B52
R120 n120 VSS 1.5 ; SRC_B53_0 SRC_B53_1 X_B53
C121 n121 VSS 1e-15 $ SRC_B54_0 SRC_B54_1 X_B54
X122 n122 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B55_0 SRC_B55_1 X_B55
R123 n123 VSS 1.5 ; SRC_B56_0 SRC_B56_1 X_B56
C124 n124 VSS 1e-15 $ SRC_B57_0 SRC_B57_1 X_B57
X125 n125 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B58_0 SRC_B58_1 X_B58
R126 n126 VSS 1.5 ; SRC_B59_0 SRC_B59_1 X_B59
C127 n127 VSS 1e-15 $ SRC_B60_0 SRC_B60_1 X_B60
X128 n128 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B61_0 SRC_B61_1 X_B61
R129 n129 VSS 1.5 ; SRC_B62_0 SRC_B62_1 X_B62
C130 n130 VSS 1e-15 $ SRC_B_B0 X_B_B0
X131 n131 VSS VSS VSS sg13_lv_nmos w=1.12u l=10u // SRC_B_B1 X_B_B1
R132 n132 VSS 1.5 ; SRC_B_B2 X_B_B2
C133 n133 VSS 1e-15 $ SRC_B_B3 X_B_B3
.ends dac_matrix
