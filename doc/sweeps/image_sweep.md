# Image against path mismatch, skew and CLK duty, real-number model

Made by `make sweep-image` with each corner's block parameters from the model bench. Carrier at -6 dBFS, 11 bins above 5 MHz, image 11 bins below it, both from one Kaiser-weighted fit. A skew or duty error is taken in whichever sign is worse.

## tt

Fitted k1 path difference -0.0151%, res1 coupling at 5 MHz 0.0064% of a DAC step, mismatch sigma 0.0274% in k1, clock skew 5.8 ps.

| k1 mismatch added (sigmas), fitted terms | image (dBc) |
|---|---|
| 0 | -82.7 |
| 1 | -82.1 |
| 2 | -81.6 |
| 3 | -80.5 |
| 4 | -82.4 |
| 6 | -81.3 |
| 8 | -80.7 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -80.5 |
| 5 | -76.3 |
| 10 | -72.6 |
| 20 | -68.6 |
| 30 | -65.2 |
| 40 | -63.1 |
| 64 | -59.2 |
| 100 | -55.7 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -82.2 |
| 0.01 | -72.4 |
| 0.02 | -68.5 |
| 0.03 | -65.6 |
| 0.05 | -61.4 |
| 0.1 | -55.7 |

## ss_cold

Fitted k1 path difference -0.0152%, res1 coupling at 5 MHz 0.0024% of a DAC step, mismatch sigma 0.0270% in k1, clock skew -8.9 ps.

| k1 mismatch added (sigmas), fitted terms | image (dBc) |
|---|---|
| 0 | -88.4 |
| 1 | -84.7 |
| 2 | -83.9 |
| 3 | -83.5 |
| 4 | -83.2 |
| 6 | -83.5 |
| 8 | -80.9 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -83.5 |
| 5 | -76.8 |
| 10 | -73.3 |
| 20 | -68.6 |
| 30 | -65.3 |
| 40 | -63.3 |
| 64 | -59.2 |
| 100 | -55.7 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -74.2 |
| 0.01 | -68.7 |
| 0.02 | -65.7 |
| 0.03 | -63.4 |
| 0.05 | -60.2 |
| 0.1 | -55.0 |

## ff_hot

Fitted k1 path difference 0.0159%, res1 coupling at 5 MHz 0.0096% of a DAC step, mismatch sigma 0.0277% in k1, clock skew -5.5 ps.

| k1 mismatch added (sigmas), fitted terms | image (dBc) |
|---|---|
| 0 | -81.1 |
| 1 | -81.3 |
| 2 | -82.3 |
| 3 | -79.0 |
| 4 | -77.8 |
| 6 | -79.7 |
| 8 | -77.7 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -79.0 |
| 5 | -75.6 |
| 10 | -71.6 |
| 20 | -66.9 |
| 30 | -64.9 |
| 40 | -62.3 |
| 64 | -59.0 |
| 100 | -55.5 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -83.5 |
| 0.01 | -74.5 |
| 0.02 | -69.1 |
| 0.03 | -66.2 |
| 0.05 | -61.6 |
| 0.1 | -55.9 |

