# Image on transistors against the model

The image of the double-sampled loop is measured on the whole macro on transistors, with res1 and the comparator from their extracted layouts, the controller as RTL and nominal devices. A -6 dBFS carrier at 5.01953125 MHz is bin 514 of the 2048 decisions after dvalid, so its image at 4.98046875 MHz falls in bin 510 (bins 257 and 255 of the first 1024 decisions). Both are 2 bins from 5 MHz in a 1024-point record, which keeps the loop's shaped noise out of the fit. The tone and the image come from one Kaiser-weighted least-squares fit of the offset, the tone and the image.

The real-number model is run on the same records: the same carrier frequency, amplitude and phase, the same number of phases after RST and the same length. The floor is the model with matched paths, no skew and no noise, which leaves the loop's own quantization noise in the fitted bins. A transistor image is judged only where it stands at least 10 dB above the floor, and the model agrees when it lands within 3 dB of it. The model takes every parameter of the corner's model bench with the noise off, as in the transient, VREFP - VREFN and the P1A to P2A spacing from the transistor run, and the comparator's nominal offset in place of its worst mismatch sample. The bench's parameters hold each res1 path's own terms from the transfer run (k1, the DAC weight and the coupling to the input and to the decisions around the use). It has no random mismatch, because the transistors are nominal.

Path A samples the input when P2A falls and path B when P1A falls. A spacing from P1A to P2A that is longer than 50 ns by s therefore puts path B's sample s early against path A's, and the model, whose skew delays path B's sample, runs with a skew of -s. The sign matters here because the skew's image and the k1 difference's image add or cancel.

## Results

| corner | decisions | transistors (dBc) | floor (dBc) | model (dBc) | model - transistors (dB) | result |
|---|---|---|---|---|---|---|
| tt | 2048 | -68.4 | -92.4 | -66.6 | +1.7 | agree within 3 dB |
| tt | 1024 | -66.6 | -86.4 | -66.7 | -0.1 | agree within 3 dB |
| ss_cold | 2048 | -69.2 | -89.2 | -66.8 | +2.4 | agree within 3 dB |
| ss_cold | 1024 | -67.3 | -84.5 | -65.8 | +1.5 | agree within 3 dB |
| ff_hot | 2048 | -73.1 | -92.4 | -70.1 | +2.9 | agree within 3 dB |
| ff_hot | 1024 | -70.8 | -98.4 | -68.7 | +2.2 | agree within 3 dB |

6 of the 6 judged records agree within 3 dB. The model's image less the transistors' ranges from -0.1 to +2.9 dB.

## Runs

| corner | run date | iterations | CPU (s) | input peak (V) | VREFP - VREFN (V) | P1A to P2A spacing error (ps) | model's k1 path difference (%) | first phase after RST |
|---|---|---|---|---|---|---|---|---|
| tt | 2026-12-21 | 2,149,757 | 1514 | 0.3927 | 0.7991 | -1.03 | -0.006 | 61 |
| ss_cold | 2026-12-21 | 2,154,154 | 1488 | 0.3916 | 0.7994 | -2.28 | -0.004 | 61 |
| ff_hot | 2026-12-21 | 2,123,654 | 1452 | 0.3934 | 0.7991 | 12.56 | -0.058 | 61 |

Corners with a result: tt, ss_cold, ff_hot.

Written by `model/image_compare.py` through `make image-compare` on 2026-12-21 for the corners tt, ss_cold, ff_hot. The transistor runs are those of `make image-transistors` on the dates in the table.
