# Tone sensitivity to the parameters left nominal in the agreement run

Made by `make model-sensitivity`: the -6 dBFS 5 MHz carrier on the real-number model, 8192 decisions a run, mean over eight carrier phases, with the corner's k1 and each group of parameters taken from that corner's model bench run.

| corner | tone, nominal (dB) | leak (dB) | noise (dB) | comparator (dB) | res1 coupling (dB) | all four (dB) |
|---|---|---|---|---|---|---|
| tt | -0.0000 | -0.0345 | -0.0000 | +0.0000 | -0.0051 | -0.0396 |
| ss_cold | 0.0000 | -0.0210 | -0.0000 | -0.0000 | -0.0031 | -0.0241 |
| ff_hot | 0.0000 | -0.1377 | -0.0000 | +0.0000 | -0.0138 | -0.1515 |

The largest change is 0.1515 dB, NOT within the 0.05 dB that the agreement run allows for parameters left nominal.
Over the limit: leak. These can't be left nominal in the agreement run.
