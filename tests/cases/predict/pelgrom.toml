# Fit file for the command-line tests of predict, in the format of emesizer fit, with round coefficients.
corner = "tt"

[range]
w_min_um = 0.6
w_max_um = 10.0
l_min_um = 0.6
l_max_um = 10.0
vov_min_v = 0.1
vov_max_v = 0.3

[nmos]
a_vt_mv_um = 5.5
a_beta_pct_um = 0.0
sigma_dw_nm = 4.0
sigma_dl_nm = 2.0

[pmos]
a_vt_mv_um = 3.1
a_beta_pct_um = 0.0
sigma_dw_nm = 4.0
sigma_dl_nm = 2.0

[[geometry]]
w_um = 0.6
l_um = 0.6

[[geometry]]
w_um = 10.0
l_um = 10.0
