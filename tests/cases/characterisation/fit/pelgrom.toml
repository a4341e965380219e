# Pelgrom coefficients of the pair current ratio, written by emesizer fit from ngspice Monte Carlo on ihp-sg13g2.
# sigma(dI/I)^2 = A_beta^2 / (W nL) + 4 A_VT^2 / (W nL Vov^2) + 2 (sigma_dW / W)^2 / n + 2 (sigma_dL / L)^2 / n
# Vov = 2 ID/gm from the operating point of the same device, which equals VGS - VT in strong inversion
corner = "tt"

[range]
w_min_um = 0.6
w_max_um = 10.0
l_min_um = 0.6
l_max_um = 10.0
vov_min_v = 0.1
vov_max_v = 0.8

[nmos]
a_vt_mv_um = 5.4583198864692815
a_beta_pct_um = 0.7572527149893595
sigma_dw_nm = 4.0
sigma_dl_nm = 2.0

[pmos]
a_vt_mv_um = 3.067453921155354
a_beta_pct_um = 0.45519420380743514
sigma_dw_nm = 4.0
sigma_dl_nm = 2.0

[[geometry]]
w_um = 0.6
l_um = 0.6

[[geometry]]
w_um = 0.6
l_um = 2.4

[[geometry]]
w_um = 0.6
l_um = 10.0

[[geometry]]
w_um = 2.4
l_um = 0.6

[[geometry]]
w_um = 2.4
l_um = 2.4

[[geometry]]
w_um = 2.4
l_um = 10.0

[[geometry]]
w_um = 10.0
l_um = 0.6

[[geometry]]
w_um = 10.0
l_um = 2.4

[[geometry]]
w_um = 10.0
l_um = 10.0

[[geometry]]
w_um = 10.0
l_um = 5.0

[[geometry]]
w_um = 5.0
l_um = 2.4
