* every labelled node as a port of the subcircuit only, written by generate.sh
.subckt dac_matrix VSS
+ SRC_A0_0 SRC_A0_1 X_A0
+ SRC_A1_0 SRC_A1_1 X_A1
+ SRC_A2_0 SRC_A2_1 X_A2
+ SRC_A3_0 SRC_A3_1 X_A3
+ SRC_A4_0 SRC_A4_1 X_A4
+ SRC_A5_0 SRC_A5_1 X_A5
+ SRC_A6_0 SRC_A6_1 X_A6
+ SRC_A7_0 SRC_A7_1 X_A7
+ SRC_A8_0 SRC_A8_1 X_A8
+ SRC_A9_0 SRC_A9_1 X_A9
+ SRC_A10_0 SRC_A10_1 X_A10
+ SRC_A11_0 SRC_A11_1 X_A11
+ SRC_A12_0 SRC_A12_1 X_A12
+ SRC_A13_0 SRC_A13_1 X_A13
+ SRC_A14_0 SRC_A14_1 X_A14
+ SRC_A15_0 SRC_A15_1 X_A15
+ SRC_A16_0 SRC_A16_1 X_A16
+ SRC_A17_0 SRC_A17_1 X_A17
+ SRC_A18_0 SRC_A18_1 X_A18
+ SRC_A19_0 SRC_A19_1 X_A19
+ SRC_A20_0 SRC_A20_1 X_A20
+ SRC_A21_0 SRC_A21_1 X_A21
+ SRC_A22_0 SRC_A22_1 X_A22
+ SRC_A23_0 SRC_A23_1 X_A23
+ SRC_A24_0 SRC_A24_1 X_A24
+ SRC_A25_0 SRC_A25_1 X_A25
+ SRC_A26_0 SRC_A26_1 X_A26
+ SRC_A27_0 SRC_A27_1 X_A27
+ SRC_A28_0 SRC_A28_1 X_A28
+ SRC_A29_0 SRC_A29_1 X_A29
+ SRC_A30_0 SRC_A30_1 X_A30
+ SRC_A31_0 SRC_A31_1 X_A31
+ SRC_A32_0 SRC_A32_1 X_A32
+ SRC_A33_0 SRC_A33_1 X_A33
+ SRC_A34_0 SRC_A34_1 X_A34
+ SRC_A35_0 SRC_A35_1 X_A35
+ SRC_A36_0 SRC_A36_1 X_A36
+ SRC_A37_0 SRC_A37_1 X_A37
+ SRC_A38_0 SRC_A38_1 X_A38
+ SRC_A39_0 SRC_A39_1 X_A39
+ SRC_A40_0 SRC_A40_1 X_A40
+ SRC_A41_0 SRC_A41_1 X_A41
+ SRC_A42_0 SRC_A42_1 X_A42
+ SRC_A43_0 SRC_A43_1 X_A43
+ SRC_A44_0 SRC_A44_1 X_A44
+ SRC_A45_0 SRC_A45_1 X_A45
+ SRC_A46_0 SRC_A46_1 X_A46
+ SRC_A47_0 SRC_A47_1 X_A47
+ SRC_A48_0 SRC_A48_1 X_A48
+ SRC_A49_0 SRC_A49_1 X_A49
+ SRC_A50_0 SRC_A50_1 X_A50
+ SRC_A51_0 SRC_A51_1 X_A51
+ SRC_A52_0 SRC_A52_1 X_A52
+ SRC_A53_0 SRC_A53_1 X_A53
+ SRC_A54_0 SRC_A54_1 X_A54
+ SRC_A55_0 SRC_A55_1 X_A55
+ SRC_A56_0 SRC_A56_1 X_A56
+ SRC_A57_0 SRC_A57_1 X_A57
+ SRC_A58_0 SRC_A58_1 X_A58
+ SRC_A59_0 SRC_A59_1 X_A59
+ SRC_A60_0 SRC_A60_1 X_A60
+ SRC_A61_0 SRC_A61_1 X_A61
+ SRC_A62_0 SRC_A62_1 X_A62
+ SRC_A_B0 X_A_B0
+ SRC_A_B1 X_A_B1
+ SRC_A_B2 X_A_B2
+ SRC_A_B3 X_A_B3
+ SRC_B0_0 SRC_B0_1 X_B0
+ SRC_B1_0 SRC_B1_1 X_B1
+ SRC_B2_0 SRC_B2_1 X_B2
+ SRC_B3_0 SRC_B3_1 X_B3
+ SRC_B4_0 SRC_B4_1 X_B4
+ SRC_B5_0 SRC_B5_1 X_B5
+ SRC_B6_0 SRC_B6_1 X_B6
+ SRC_B7_0 SRC_B7_1 X_B7
+ SRC_B8_0 SRC_B8_1 X_B8
+ SRC_B9_0 SRC_B9_1 X_B9
+ SRC_B10_0 SRC_B10_1 X_B10
+ SRC_B11_0 SRC_B11_1 X_B11
+ SRC_B12_0 SRC_B12_1 X_B12
+ SRC_B13_0 SRC_B13_1 X_B13
+ SRC_B14_0 SRC_B14_1 X_B14
+ SRC_B15_0 SRC_B15_1 X_B15
+ SRC_B16_0 SRC_B16_1 X_B16
+ SRC_B17_0 SRC_B17_1 X_B17
+ SRC_B18_0 SRC_B18_1 X_B18
+ SRC_B19_0 SRC_B19_1 X_B19
+ SRC_B20_0 SRC_B20_1 X_B20
+ SRC_B21_0 SRC_B21_1 X_B21
+ SRC_B22_0 SRC_B22_1 X_B22
+ SRC_B23_0 SRC_B23_1 X_B23
+ SRC_B24_0 SRC_B24_1 X_B24
+ SRC_B25_0 SRC_B25_1 X_B25
+ SRC_B26_0 SRC_B26_1 X_B26
+ SRC_B27_0 SRC_B27_1 X_B27
+ SRC_B28_0 SRC_B28_1 X_B28
+ SRC_B29_0 SRC_B29_1 X_B29
+ SRC_B30_0 SRC_B30_1 X_B30
+ SRC_B31_0 SRC_B31_1 X_B31
+ SRC_B32_0 SRC_B32_1 X_B32
+ SRC_B33_0 SRC_B33_1 X_B33
+ SRC_B34_0 SRC_B34_1 X_B34
+ SRC_B35_0 SRC_B35_1 X_B35
+ SRC_B36_0 SRC_B36_1 X_B36
+ SRC_B37_0 SRC_B37_1 X_B37
+ SRC_B38_0 SRC_B38_1 X_B38
+ SRC_B39_0 SRC_B39_1 X_B39
+ SRC_B40_0 SRC_B40_1 X_B40
+ SRC_B41_0 SRC_B41_1 X_B41
+ SRC_B42_0 SRC_B42_1 X_B42
+ SRC_B43_0 SRC_B43_1 X_B43
+ SRC_B44_0 SRC_B44_1 X_B44
+ SRC_B45_0 SRC_B45_1 X_B45
+ SRC_B46_0 SRC_B46_1 X_B46
+ SRC_B47_0 SRC_B47_1 X_B47
+ SRC_B48_0 SRC_B48_1 X_B48
+ SRC_B49_0 SRC_B49_1 X_B49
+ SRC_B50_0 SRC_B50_1 X_B50
+ SRC_B51_0 SRC_B51_1 X_B51
+ SRC_B52_0 SRC_B52_1 X_B52
+ SRC_B53_0 SRC_B53_1 X_B53
+ SRC_B54_0 SRC_B54_1 X_B54
+ SRC_B55_0 SRC_B55_1 X_B55
+ SRC_B56_0 SRC_B56_1 X_B56
+ SRC_B57_0 SRC_B57_1 X_B57
+ SRC_B58_0 SRC_B58_1 X_B58
+ SRC_B59_0 SRC_B59_1 X_B59
+ SRC_B60_0 SRC_B60_1 X_B60
+ SRC_B61_0 SRC_B61_1 X_B61
+ SRC_B62_0 SRC_B62_1 X_B62
+ SRC_B_B0 X_B_B0
+ SRC_B_B1 X_B_B1
+ SRC_B_B2 X_B_B2
+ SRC_B_B3 X_B_B3
X0 n1 n2 VSS VSS sg13_lv_nmos w=1.12u l=10u
.ends dac_matrix
