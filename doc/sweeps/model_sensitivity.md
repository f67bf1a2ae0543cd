# Tone sensitivity to the parameters left nominal in the agreement run

Made by `make model-sensitivity`: the -6 dBFS 5 MHz carrier on the real-number model, 8192 decisions a run, mean over eight carrier phases, with the corner's k1 and each group of parameters taken from that corner's model bench run.

| corner | tone, nominal (dB) | leak (dB) | noise (dB) | comparator (dB) | all three (dB) |
|---|---|---|---|---|---|
| tt | -0.0004 | -0.0819 | +0.0001 | +0.0038 | -0.0827 |
| ss_cold | -0.0004 | -0.0610 | +0.0007 | +0.0000 | -0.0609 |
| ff_hot | 0.0011 | -0.1457 | -0.0012 | +0.0008 | -0.1445 |

The largest change is 0.1457 dB, NOT within the 0.05 dB that the agreement run allows for parameters left nominal.
Over the limit: leak. These can't be left nominal in the agreement run.
