# Image against path mismatch, skew and CLK duty, real-number model

Made by `make sweep-image` with each corner's block parameters from the model bench. Carrier at -6 dBFS, 11 bins above 5 MHz, image 11 bins below it, both from one Kaiser-weighted fit. A skew or duty error is taken in whichever sign is worse.

## tt

Fitted k1 path difference -0.0064%, res1 coupling at 5 MHz 0.0522% of a DAC step, mismatch sigma 0.0274% in k1, clock skew 5.6 ps.

| k1 mismatch added (sigmas), fitted terms | image (dBc) |
|---|---|
| 0 | -66.9 |
| 1 | -66.9 |
| 2 | -66.6 |
| 3 | -66.1 |
| 4 | -66.1 |
| 6 | -65.9 |
| 8 | -65.5 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -66.1 |
| 5 | -65.1 |
| 10 | -64.0 |
| 20 | -62.2 |
| 30 | -60.7 |
| 40 | -59.3 |
| 64 | -56.7 |
| 100 | -53.8 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -67.9 |
| 0.01 | -65.0 |
| 0.02 | -63.0 |
| 0.03 | -61.6 |
| 0.05 | -58.7 |
| 0.1 | -54.3 |

## ss_cold

Fitted k1 path difference -0.0039%, res1 coupling at 5 MHz 0.0486% of a DAC step, mismatch sigma 0.0270% in k1, clock skew -9.2 ps.

| k1 mismatch added (sigmas), fitted terms | image (dBc) |
|---|---|
| 0 | -67.8 |
| 1 | -67.4 |
| 2 | -67.3 |
| 3 | -67.5 |
| 4 | -66.8 |
| 6 | -66.5 |
| 8 | -66.2 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -67.5 |
| 5 | -65.8 |
| 10 | -64.7 |
| 20 | -62.4 |
| 30 | -60.9 |
| 40 | -59.4 |
| 64 | -56.6 |
| 100 | -54.0 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -64.7 |
| 0.01 | -62.4 |
| 0.02 | -60.7 |
| 0.03 | -59.5 |
| 0.05 | -57.1 |
| 0.1 | -53.3 |

## ff_hot

Fitted k1 path difference -0.0579%, res1 coupling at 5 MHz 0.0568% of a DAC step, mismatch sigma 0.0277% in k1, clock skew -6.0 ps.

| k1 mismatch added (sigmas), fitted terms | image (dBc) |
|---|---|
| 0 | -66.4 |
| 1 | -66.0 |
| 2 | -65.8 |
| 3 | -65.9 |
| 4 | -65.8 |
| 6 | -65.3 |
| 8 | -65.0 |

| skew (ps), three-sigma mismatch | image (dBc) |
|---|---|
| 0 | -65.9 |
| 5 | -64.9 |
| 10 | -63.8 |
| 20 | -61.8 |
| 30 | -60.4 |
| 40 | -59.2 |
| 64 | -56.5 |
| 100 | -53.8 |

| CLK duty error (%), three-sigma mismatch | image (dBc) |
|---|---|
| 0.0 | -64.8 |
| 0.01 | -62.6 |
| 0.02 | -60.9 |
| 0.03 | -59.6 |
| 0.05 | -57.4 |
| 0.1 | -53.3 |

