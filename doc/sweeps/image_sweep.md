# Image against path mismatch, skew and CLK duty, real-number model

Made by `make sweep-image` with each corner's block parameters from the model bench. Carrier at -6 dBFS, 11 bins above 5 MHz, image 11 bins below it, power summed over the Kaiser main lobe against the fitted tone.

## tt

Systematic path difference -0.5129%, mismatch sigma 0.0274% in k1, clock skew 0.0 ps.

| k1 difference (systematic + sigmas) | image (dBc) |
|---|---|
| 0 | -73.0 |
| 1 | -72.6 |
| 2 | -72.1 |
| 3 | -71.9 |
| 4 | -71.9 |
| 6 | -72.0 |
| 8 | -72.1 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -71.9 |
| 5 | -73.9 |
| 10 | -74.4 |
| 20 | -71.7 |
| 30 | -68.4 |
| 40 | -65.8 |
| 64 | -61.0 |
| 100 | -56.8 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -71.9 |
| 0.01 | -74.4 |
| 0.02 | -71.7 |
| 0.03 | -68.4 |
| 0.05 | -63.7 |
| 0.1 | -56.8 |

## ss_cold

Systematic path difference -0.4877%, mismatch sigma 0.0270% in k1, clock skew -3.6 ps.

| k1 difference (systematic + sigmas) | image (dBc) |
|---|---|
| 0 | -73.9 |
| 1 | -73.6 |
| 2 | -73.4 |
| 3 | -73.1 |
| 4 | -73.3 |
| 6 | -72.7 |
| 8 | -72.2 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -73.1 |
| 5 | -75.1 |
| 10 | -75.5 |
| 20 | -72.6 |
| 30 | -68.4 |
| 40 | -65.6 |
| 64 | -61.1 |
| 100 | -56.8 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -71.8 |
| 0.01 | -75.1 |
| 0.02 | -73.8 |
| 0.03 | -70.0 |
| 0.05 | -64.5 |
| 0.1 | -57.0 |

## ff_hot

Systematic path difference -0.6588%, mismatch sigma 0.0277% in k1, clock skew -2.5 ps.

| k1 difference (systematic + sigmas) | image (dBc) |
|---|---|
| 0 | -70.8 |
| 1 | -70.5 |
| 2 | -70.4 |
| 3 | -70.6 |
| 4 | -70.2 |
| 6 | -70.1 |
| 8 | -69.4 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -70.6 |
| 5 | -72.3 |
| 10 | -71.8 |
| 20 | -71.3 |
| 30 | -68.4 |
| 40 | -65.6 |
| 64 | -61.2 |
| 100 | -56.8 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -70.3 |
| 0.01 | -72.6 |
| 0.02 | -71.7 |
| 0.03 | -68.9 |
| 0.05 | -64.2 |
| 0.1 | -57.2 |

