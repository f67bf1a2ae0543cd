# Image on transistors against the model

The image of the double-sampled loop is measured on the whole macro on transistors, with res1 and the comparator from their extracted layouts, the controller as RTL and nominal devices. A -6 dBFS carrier at 5.01953125 MHz is bin 514 of the 2048 decisions after dvalid, so its image at 4.98046875 MHz falls in bin 510 (bins 257 and 255 of the first 1024 decisions). Both are 2 bins from 5 MHz in a 1024-point record, which keeps the loop's shaped noise out of the fit. The tone and the image come from one Kaiser-weighted least-squares fit of the offset, the tone and the image.

The real-number model is run on the same records: the same carrier frequency, amplitude and phase, the same number of phases after RST and the same length. The floor is the model with matched paths, no skew and no noise, which leaves the loop's own quantization noise in the fitted bins. A transistor image is judged only where it stands at least 10 dB above the floor, and the model agrees when it lands within 3 dB of it. The model takes every parameter of the corner's model bench with the noise off, as in the transient, VREFP - VREFN and the P1A to P2A spacing from the transistor run, and the comparator's nominal offset in place of its worst mismatch sample. The bench's parameters hold each res1 path's own terms from the transfer run (k1, the DAC weight and the coupling to the input and to the decisions around the use). It has no random mismatch, because the transistors are nominal.

Path A samples the input when P2A falls and path B when P1A falls. A spacing from P1A to P2A that is longer than 50 ns by s therefore puts path B's sample s early against path A's, and the model, whose skew delays path B's sample, runs with a skew of -s. The sign matters here because the skew's image and the k1 difference's image add or cancel.

## Results

| corner | decisions | transistors (dBc) | floor (dBc) | model (dBc) | model - transistors (dB) | result |
|---|---|---|---|---|---|---|
| tt | 2048 | -73.6 | -88.4 | -93.5 | -19.9 | differ by -19.9 dB |
| tt | 1024 | -68.5 | -88.6 | -76.0 | -7.5 | differ by -7.5 dB |
| ss_cold | 2048 | -76.9 | -102.7 | -84.0 | -7.0 | differ by -7.0 dB |
| ss_cold | 1024 | -70.9 | -86.7 | -80.7 | -9.8 | differ by -9.8 dB |
| ff_hot | 2048 | -68.0 | -86.3 | -71.4 | -3.4 | differ by -3.4 dB |
| ff_hot | 1024 | -70.7 | -81.6 | -73.3 | -2.5 | agree within 3 dB |

1 of the 6 judged records agree within 3 dB. The model's image less the transistors' ranges from -19.9 to -2.5 dB.

## Runs

| corner | run date | iterations | CPU (s) | input peak (V) | VREFP - VREFN (V) | P1A to P2A spacing error (ps) | model's k1 path difference (%) | first phase after RST |
|---|---|---|---|---|---|---|---|---|
| tt | 2026-12-21 | 2,149,113 | 1231 | 0.3937 | 0.7992 | 1.40 | -0.015 | 61 |
| ss_cold | 2026-12-21 | 2,269,531 | 1309 | 0.3929 | 0.7993 | -1.63 | -0.015 | 61 |
| ff_hot | 2026-12-21 | 2,144,634 | 1233 | 0.3944 | 0.7991 | 12.09 | 0.016 | 61 |

Corners with a result: tt, ss_cold, ff_hot.

Written by `model/image_compare.py` through `make image-compare` on 2026-12-21 for the corners tt, ss_cold, ff_hot. The transistor runs are those of `make image-transistors` on the dates in the table.
