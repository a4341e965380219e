# Pelgrom fit

The coefficients were fitted by `emesizer fit` from ngspice Monte Carlo on the ihp-sg13g2 kit at tt (27 C), with the kit's section mos_tt_mismatch. Every point is a Monte Carlo of independent pairs at |VDS| = 0.6 V, with |VGS| set an overdrive above the VT of an operating point of the same geometry at |VGS| = 0.6 V. The grid of 9 geometries, W and L of 0.6, 2.4 and 10 um, is run at overdrives of 0.1, 0.2 and 0.3 V with 400 pairs a point. The beta term is measured on 10 by 5 um and 5 by 2.4 um at overdrives of 0.5 and 0.8 V with 2000 pairs a point in 5 runs of 400, where gm/ID is low enough for the beta term to be a large share of the variance. The overdrive of a point is VGS less the mean VT of its own instances. The gm/ID of a point is that of a nominal operating point of the same geometry at the point's VGS and VDS, with gm taken by steps of the gate, exactly as a prediction takes it.

The variance of the pair current ratio, with dI/I the relative difference of the two currents, is fitted as

    sigma(dI/I)^2 = A_beta^2 / (W nL) + 4 A_VT^2 / (W nL Vov^2) + 2 (sigma_dW / W)^2 / n + 2 (sigma_dL / L)^2 / n

with Vov = 2 ID/gm from the operating point of the same device, which equals VGS - VT in strong inversion, and n = 1, by least squares with no intercept, after the dW and dL terms are taken off. Each point is weighted by the inverse square of the sampling scatter of its measured variance. sigma_dW and sigma_dL are the kit's parameters sg13g2_lv_nmos_dw_mm, sg13g2_lv_nmos_dl_mm, sg13g2_lv_pmos_dw_mm, sg13g2_lv_pmos_dl_mm of sg13g2_moslv_mismatch.lib. A stack of n devices is predicted as one device of length nL, with the 2 ID/gm of the whole stack and the dW and dL terms divided by n.

The fitted range is W from 0.6 to 10 um, L from 0.6 to 10 um and overdrives from 0.1 to 0.8 V, the lowest and highest of all points. Overdrives above 0.3 V were measured only on 10 by 5 um and 5 by 2.4 um.

## Coefficients

| device | A_VT (mV um) | A_beta (% um) | beta term | sigma_dW (nm) | sigma_dL (nm) | scatter over sampling | worst residual (%) |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 5.458 ± 0.047 | 0.757 ± 0.044 | resolved | 4.0 | 2.0 | 1.15 | -6.8 |
| sg13_lv_pmos | 3.067 ± 0.031 | 0.455 ± 0.029 | resolved | 4.0 | 2.0 | 1.22 | +9.4 |

The scatter over sampling is the RMS of the deviations of the measured variances from the fit, each over the sampling scatter of its own variance, with n - p degrees of freedom (29 for nmos, 29 for pmos). It is near 1 when sampling alone explains the deviations. The sampling scatter of a variance from n pairs is sqrt(2 / (n - 1)), 7.1 % at 400 pairs and 3.2 % at 2000. The ± figures are standard errors from the weights, scaled by the square of the scatter over sampling where it exceeds 1.

The beta term of sg13_lv_nmos is resolved: the fit of both coefficients gives A_beta^2 = 0.573 ± 0.067 (% um)^2, 8.6 standard errors above zero.

The beta term of sg13_lv_pmos is resolved: the fit of both coefficients gives A_beta^2 = 0.207 ± 0.027 (% um)^2, 7.7 standard errors above zero.

## Judgement of the residuals

A residual is measured over fitted sigma, less one. The fit fails when the residual of a point exceeds 4 times the sampling scatter of its sigma, 1 / sqrt(2 (n - 1)) for n pairs, which is ±14.2 % at 400 pairs and ±6.3 % at 2000. A failing fit writes this report and neither pelgrom.toml nor the hash of its inputs.

Every point of sg13_lv_nmos lies within its limit. The largest residual reaches 0.64 of its limit.

Every point of sg13_lv_pmos lies within its limit. The largest residual reaches 0.67 of its limit.

## Residuals by overdrive

The mean residual at each planned overdrive shows what the fitted terms, with the gm/ID of the operating point, leave unexplained across the fitted range. The planned overdrive is VGS - VT. The mean 2 ID/gm of the points is the Vov that the formula takes. It lies above VGS - VT, most at the lowest overdrive, where the device is in moderate inversion.

| device | VGS - VT (V) | points | mean residual (%) | mean gm/ID (1/V) | mean 2 ID/gm (V) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.1 | 9 | +1.4 | 13.78 | 0.1453 |
| sg13_lv_nmos | 0.2 | 9 | +1.2 | 9.00 | 0.2224 |
| sg13_lv_nmos | 0.3 | 9 | -1.5 | 6.46 | 0.3095 |
| sg13_lv_nmos | 0.5 | 2 | +0.3 | 3.97 | 0.5036 |
| sg13_lv_nmos | 0.8 | 2 | +0.3 | 2.15 | 0.9305 |
| sg13_lv_pmos | 0.1 | 9 | +2.5 | 13.95 | 0.1434 |
| sg13_lv_pmos | 0.2 | 9 | -0.6 | 8.90 | 0.2246 |
| sg13_lv_pmos | 0.3 | 9 | -0.6 | 6.32 | 0.3167 |
| sg13_lv_pmos | 0.5 | 2 | -0.6 | 3.80 | 0.5267 |
| sg13_lv_pmos | 0.8 | 2 | +0.6 | 2.02 | 0.9897 |

## Points of sg13_lv_nmos

| W (um) | L (um) | VGS (V) | VT (V) | VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) | pairs | measured sigma (%) | fitted sigma (%) | residual (%) | limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 0.6 | 0.3764 | 0.2764 | 0.1000 | 0.1502 | 13.31 | 400 | 12.436 | 12.223 | +1.7 | ±14.2 |
| 0.6 | 0.6 | 0.4764 | 0.2764 | 0.1999 | 0.2272 | 8.80 | 400 | 8.178 | 8.176 | +0.0 | ±14.2 |
| 0.6 | 0.6 | 0.5764 | 0.2761 | 0.3003 | 0.3155 | 6.34 | 400 | 6.268 | 5.997 | +4.5 | ±14.2 |
| 0.6 | 2.4 | 0.3247 | 0.2245 | 0.1001 | 0.1439 | 13.90 | 400 | 6.757 | 6.425 | +5.2 | ±14.2 |
| 0.6 | 2.4 | 0.4247 | 0.2249 | 0.1998 | 0.2212 | 9.04 | 400 | 4.485 | 4.268 | +5.1 | ±14.2 |
| 0.6 | 2.4 | 0.5247 | 0.2246 | 0.3001 | 0.3083 | 6.49 | 400 | 3.106 | 3.163 | -1.8 | ±14.2 |
| 0.6 | 10 | 0.2949 | 0.1950 | 0.0999 | 0.1402 | 14.26 | 400 | 3.282 | 3.330 | -1.4 | ±14.2 |
| 0.6 | 10 | 0.3949 | 0.1950 | 0.1999 | 0.2171 | 9.21 | 400 | 2.237 | 2.280 | -1.9 | ±14.2 |
| 0.6 | 10 | 0.4949 | 0.1949 | 0.3000 | 0.3037 | 6.59 | 400 | 1.773 | 1.772 | +0.1 | ±14.2 |
| 2.4 | 0.6 | 0.3734 | 0.2732 | 0.1002 | 0.1534 | 13.04 | 400 | 5.939 | 5.986 | -0.8 | ±14.2 |
| 2.4 | 0.6 | 0.4734 | 0.2733 | 0.2001 | 0.2304 | 8.68 | 400 | 3.810 | 4.033 | -5.5 | ±14.2 |
| 2.4 | 0.6 | 0.5734 | 0.2735 | 0.2999 | 0.3182 | 6.28 | 400 | 2.953 | 2.975 | -0.7 | ±14.2 |
| 2.4 | 2.4 | 0.3223 | 0.2223 | 0.1000 | 0.1459 | 13.71 | 400 | 3.087 | 3.145 | -1.8 | ±14.2 |
| 2.4 | 2.4 | 0.4223 | 0.2224 | 0.2000 | 0.2233 | 8.96 | 400 | 2.206 | 2.078 | +6.2 | ±14.2 |
| 2.4 | 2.4 | 0.5223 | 0.2223 | 0.3000 | 0.3105 | 6.44 | 400 | 1.530 | 1.521 | +0.6 | ±14.2 |
| 2.4 | 10 | 0.2928 | 0.1928 | 0.1000 | 0.1416 | 14.12 | 400 | 1.639 | 1.599 | +2.5 | ±14.2 |
| 2.4 | 10 | 0.3928 | 0.1928 | 0.2000 | 0.2186 | 9.15 | 400 | 1.105 | 1.058 | +4.4 | ±14.2 |
| 2.4 | 10 | 0.4928 | 0.1928 | 0.3000 | 0.3052 | 6.55 | 400 | 0.748 | 0.783 | -4.5 | ±14.2 |
| 10 | 0.6 | 0.3437 | 0.2437 | 0.0999 | 0.1502 | 13.32 | 400 | 3.064 | 3.022 | +1.4 | ±14.2 |
| 10 | 0.6 | 0.4437 | 0.2436 | 0.2001 | 0.2273 | 8.80 | 400 | 2.013 | 2.041 | -1.4 | ±14.2 |
| 10 | 0.6 | 0.5437 | 0.2437 | 0.2999 | 0.3149 | 6.35 | 400 | 1.421 | 1.525 | -6.8 | ±14.2 |
| 10 | 2.4 | 0.2933 | 0.1933 | 0.1000 | 0.1431 | 13.97 | 400 | 1.621 | 1.570 | +3.3 | ±14.2 |
| 10 | 2.4 | 0.3933 | 0.1933 | 0.2000 | 0.2205 | 9.07 | 400 | 1.027 | 1.031 | -0.3 | ±14.2 |
| 10 | 2.4 | 0.4933 | 0.1933 | 0.3000 | 0.3073 | 6.51 | 400 | 0.709 | 0.753 | -5.8 | ±14.2 |
| 10 | 10 | 0.2640 | 0.1640 | 0.1000 | 0.1391 | 14.38 | 400 | 0.809 | 0.791 | +2.3 | ±14.2 |
| 10 | 10 | 0.3640 | 0.1640 | 0.2000 | 0.2159 | 9.26 | 400 | 0.537 | 0.515 | +4.3 | ±14.2 |
| 10 | 10 | 0.4640 | 0.1640 | 0.3000 | 0.3023 | 6.62 | 400 | 0.377 | 0.374 | +0.8 | ±14.2 |
| 10 | 5 | 0.6769 | 0.1769 | 0.5000 | 0.5000 | 4.00 | 2000 | 0.325 | 0.336 | -3.4 | ±6.3 |
| 10 | 5 | 0.9769 | 0.1769 | 0.8000 | 0.9245 | 2.16 | 2000 | 0.212 | 0.214 | -0.9 | ±6.3 |
| 5 | 2.4 | 0.7102 | 0.2102 | 0.5000 | 0.5072 | 3.94 | 2000 | 0.706 | 0.679 | +4.1 | ±6.3 |
| 5 | 2.4 | 1.0102 | 0.2102 | 0.8000 | 0.9365 | 2.14 | 2000 | 0.440 | 0.433 | +1.6 | ±6.3 |

## Points of sg13_lv_pmos

| W (um) | L (um) | VGS (V) | VT (V) | VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) | pairs | measured sigma (%) | fitted sigma (%) | residual (%) | limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 0.6 | 0.4601 | 0.3595 | 0.1007 | 0.1447 | 13.82 | 400 | 7.526 | 7.186 | +4.7 | ±14.2 |
| 0.6 | 0.6 | 0.5601 | 0.3598 | 0.2003 | 0.2259 | 8.85 | 400 | 4.822 | 4.709 | +2.4 | ±14.2 |
| 0.6 | 0.6 | 0.6601 | 0.3605 | 0.2996 | 0.3178 | 6.29 | 400 | 3.466 | 3.470 | -0.1 | ±14.2 |
| 0.6 | 2.4 | 0.4430 | 0.3421 | 0.1009 | 0.1423 | 14.05 | 400 | 3.986 | 3.735 | +6.7 | ±14.2 |
| 0.6 | 2.4 | 0.5430 | 0.3427 | 0.2003 | 0.2235 | 8.95 | 400 | 2.575 | 2.505 | +2.8 | ±14.2 |
| 0.6 | 2.4 | 0.6430 | 0.3432 | 0.2998 | 0.3154 | 6.34 | 400 | 1.981 | 1.917 | +3.3 | ±14.2 |
| 0.6 | 10 | 0.4385 | 0.3377 | 0.1008 | 0.1415 | 14.13 | 400 | 1.938 | 2.014 | -3.8 | ±14.2 |
| 0.6 | 10 | 0.5385 | 0.3382 | 0.2004 | 0.2220 | 9.01 | 400 | 1.363 | 1.482 | -8.0 | ±14.2 |
| 0.6 | 10 | 0.6385 | 0.3388 | 0.2998 | 0.3134 | 6.38 | 400 | 1.197 | 1.250 | -4.3 | ±14.2 |
| 2.4 | 0.6 | 0.4604 | 0.3596 | 0.1008 | 0.1449 | 13.80 | 400 | 3.926 | 3.588 | +9.4 | ±14.2 |
| 2.4 | 0.6 | 0.5604 | 0.3604 | 0.2001 | 0.2268 | 8.82 | 400 | 2.484 | 2.346 | +5.9 | ±14.2 |
| 2.4 | 0.6 | 0.6604 | 0.3608 | 0.2996 | 0.3193 | 6.26 | 400 | 1.754 | 1.728 | +1.5 | ±14.2 |
| 2.4 | 2.4 | 0.4458 | 0.3449 | 0.1009 | 0.1432 | 13.96 | 400 | 1.848 | 1.814 | +1.9 | ±14.2 |
| 2.4 | 2.4 | 0.5458 | 0.3454 | 0.2004 | 0.2247 | 8.90 | 400 | 1.222 | 1.183 | +3.3 | ±14.2 |
| 2.4 | 2.4 | 0.6458 | 0.3460 | 0.2997 | 0.3170 | 6.31 | 400 | 0.825 | 0.869 | -5.1 | ±14.2 |
| 2.4 | 10 | 0.4418 | 0.3409 | 0.1008 | 0.1426 | 14.03 | 400 | 0.929 | 0.915 | +1.6 | ±14.2 |
| 2.4 | 10 | 0.5418 | 0.3414 | 0.2004 | 0.2232 | 8.96 | 400 | 0.595 | 0.616 | -3.4 | ±14.2 |
| 2.4 | 10 | 0.6418 | 0.3420 | 0.2998 | 0.3147 | 6.35 | 400 | 0.480 | 0.473 | +1.6 | ±14.2 |
| 10 | 0.6 | 0.4617 | 0.3610 | 0.1007 | 0.1450 | 13.79 | 400 | 1.841 | 1.801 | +2.3 | ±14.2 |
| 10 | 0.6 | 0.5617 | 0.3615 | 0.2002 | 0.2271 | 8.81 | 400 | 1.160 | 1.215 | -4.5 | ±14.2 |
| 10 | 0.6 | 0.6617 | 0.3621 | 0.2996 | 0.3196 | 6.26 | 400 | 0.911 | 0.935 | -2.6 | ±14.2 |
| 10 | 2.4 | 0.4477 | 0.3468 | 0.1008 | 0.1435 | 13.93 | 400 | 0.859 | 0.887 | -3.2 | ±14.2 |
| 10 | 2.4 | 0.5477 | 0.3474 | 0.2003 | 0.2251 | 8.88 | 400 | 0.538 | 0.579 | -7.1 | ±14.2 |
| 10 | 2.4 | 0.6477 | 0.3479 | 0.2997 | 0.3176 | 6.30 | 400 | 0.424 | 0.426 | -0.4 | ±14.2 |
| 10 | 10 | 0.4438 | 0.3429 | 0.1009 | 0.1429 | 14.00 | 400 | 0.450 | 0.436 | +3.1 | ±14.2 |
| 10 | 10 | 0.5438 | 0.3435 | 0.2003 | 0.2236 | 8.95 | 400 | 0.294 | 0.285 | +3.1 | ±14.2 |
| 10 | 10 | 0.6438 | 0.3441 | 0.2997 | 0.3152 | 6.35 | 400 | 0.211 | 0.210 | +0.5 | ±14.2 |
| 10 | 5 | 0.8450 | 0.3464 | 0.4986 | 0.5253 | 3.81 | 2000 | 0.196 | 0.194 | +0.7 | ±6.3 |
| 10 | 5 | 1.1450 | 0.3481 | 0.7969 | 0.9861 | 2.03 | 2000 | 0.138 | 0.135 | +2.4 | ±6.3 |
| 5 | 2.4 | 0.8469 | 0.3483 | 0.4986 | 0.5281 | 3.79 | 2000 | 0.388 | 0.396 | -2.0 | ±6.3 |
| 5 | 2.4 | 1.1469 | 0.3500 | 0.7969 | 0.9933 | 2.01 | 2000 | 0.272 | 0.275 | -1.2 | ±6.3 |

