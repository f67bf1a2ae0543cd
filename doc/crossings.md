# Corner crossings

Each block's shortest bench at the crossings of the specification's supply and
temperature ranges that the three signed-off corners leave out, and with the
passives against the transistors. The table was written by `make crossings`
(`python3 tools/crossings.py`, configuration `tools/crossings.toml`). res1 and the comparator
are simulated from their extracted layouts, every other cell from its schematic, so
signoff's words 'on the schematic' below mean that some cell of the bench is not drawn.
A missed row is kept here as it was seen.

| corner | process | VDDA | temp | R, C |
|---|---|---|---|---|
| ss_lv_cold | ss | 1.62 V | -40 C | nominal |
| ff_lv_hot | ff | 1.62 V | 85 C | nominal |
| ff_hv_cold | ff | 1.98 V | -40 C | nominal |
| ss_low_rc | ss | 1.62 V | -40 C | low |
| ff_high_rc | ff | 1.98 V | 85 C | high |

| bench | corner | row | result |
|---|---|---|---|
| ota_loop | ss_lv_cold | dm_phase_margin | met on the schematic: 90.9533 deg (at least 55) at ss_lv_cold |
| ota_loop | ss_lv_cold | cm_phase_margin | met on the schematic: 89.5947 deg (at least 55) at ss_lv_cold |
| ota_loop | ss_lv_cold | tail_headroom | met on the schematic: 0.249742 V (at least 0.1) at ss_lv_cold |
| ota_loop | ss_lv_cold | reset_phase_margin | met on the schematic: 90.9533 deg (at least 55) at ss_lv_cold |
| ota_loop | ff_lv_hot | dm_phase_margin | met on the schematic: 88.4766 deg (at least 55) at ff_lv_hot |
| ota_loop | ff_lv_hot | cm_phase_margin | met on the schematic: 76.1955 deg (at least 55) at ff_lv_hot |
| ota_loop | ff_lv_hot | tail_headroom | met on the schematic: 0.508656 V (at least 0.1) at ff_lv_hot |
| ota_loop | ff_lv_hot | reset_phase_margin | met on the schematic: 88.4766 deg (at least 55) at ff_lv_hot |
| ota_loop | ff_hv_cold | dm_phase_margin | met on the schematic: 91.5016 deg (at least 55) at ff_hv_cold |
| ota_loop | ff_hv_cold | cm_phase_margin | met on the schematic: 67.0378 deg (at least 55) at ff_hv_cold |
| ota_loop | ff_hv_cold | tail_headroom | met on the schematic: 0.758833 V (at least 0.1) at ff_hv_cold |
| ota_loop | ff_hv_cold | reset_phase_margin | met on the schematic: 91.5016 deg (at least 55) at ff_hv_cold |
| ota_loop | ss_low_rc | dm_phase_margin | met on the schematic: 85.2242 deg (at least 55) at ss_low_rc |
| ota_loop | ss_low_rc | cm_phase_margin | met on the schematic: 89.6742 deg (at least 55) at ss_low_rc |
| ota_loop | ss_low_rc | tail_headroom | met on the schematic: 0.249742 V (at least 0.1) at ss_low_rc |
| ota_loop | ss_low_rc | reset_phase_margin | met on the schematic: 85.2242 deg (at least 55) at ss_low_rc |
| ota_loop | ff_high_rc | dm_phase_margin | met on the schematic: 92.2648 deg (at least 55) at ff_high_rc |
| ota_loop | ff_high_rc | cm_phase_margin | met on the schematic: 68.009 deg (at least 55) at ff_high_rc |
| ota_loop | ff_high_rc | tail_headroom | met on the schematic: 0.858324 V (at least 0.1) at ff_high_rc |
| ota_loop | ff_high_rc | reset_phase_margin | met on the schematic: 92.2648 deg (at least 55) at ff_high_rc |
| supply_ripple | ss_lv_cold | supply_rejection | met on the schematic: 63.7358 dB (at least 40) at ss_lv_cold sample 6; 20 values from 63.736 to 68.871 |
| supply_ripple | ss_lv_cold | ota_supply_cm_gain | met on the schematic: -15.7332 dB (at most -10) at ss_lv_cold |
| supply_ripple | ff_lv_hot | supply_rejection | met on the schematic: 57.7619 dB (at least 40) at ff_lv_hot sample 12; 20 values from 57.762 to 76.405 |
| supply_ripple | ff_lv_hot | ota_supply_cm_gain | met on the schematic: -19.7213 dB (at most -10) at ff_lv_hot |
| supply_ripple | ff_hv_cold | supply_rejection | met on the schematic: 70.961 dB (at least 40) at ff_hv_cold sample 6; 20 values from 70.961 to 81.871 |
| supply_ripple | ff_hv_cold | ota_supply_cm_gain | met on the schematic: -22.8977 dB (at most -10) at ff_hv_cold |
| supply_ripple | ss_low_rc | supply_rejection | met on the schematic: 62.6537 dB (at least 40) at ss_low_rc sample 6; 20 values from 62.654 to 67.626 |
| supply_ripple | ss_low_rc | ota_supply_cm_gain | met on the schematic: -15.2794 dB (at most -10) at ss_low_rc |
| supply_ripple | ff_high_rc | supply_rejection | met on the schematic: 62.0104 dB (at least 40) at ff_high_rc sample 12; 20 values from 62.01 to 84.596 |
| supply_ripple | ff_high_rc | ota_supply_cm_gain | met on the schematic: -24.0491 dB (at most -10) at ff_high_rc |
| comparator | ss_lv_cold | comparator | met: 1.55891 ns (at most 4) at ss_lv_cold |
| comparator | ss_lv_cold | comparator_offset | met: 2.902514 mV (at most 5) at ss_lv_cold, sigma of 12 samples |
| comparator | ff_lv_hot | comparator | met: 0.9719 ns (at most 4) at ff_lv_hot |
| comparator | ff_lv_hot | comparator_offset | met: 3.004337 mV (at most 5) at ff_lv_hot, sigma of 12 samples |
| comparator | ff_hv_cold | comparator | met: 0.7755 ns (at most 4) at ff_hv_cold |
| comparator | ff_hv_cold | comparator_offset | met: 2.932875 mV (at most 5) at ff_hv_cold, sigma of 12 samples |
| comparator | ss_low_rc | comparator | met: 1.55891 ns (at most 4) at ss_low_rc |
| comparator | ss_low_rc | comparator_offset | met: 2.902514 mV (at most 5) at ss_low_rc, sigma of 12 samples |
| comparator | ff_high_rc | comparator | met: 0.8042 ns (at most 4) at ff_high_rc |
| comparator | ff_high_rc | comparator_offset | met: 3.025281 mV (at most 5) at ff_high_rc, sigma of 12 samples |
| switch | ss_lv_cold | switch_spread | met on the schematic: 1.13257 (at most 2) at ss_lv_cold |
| switch | ss_lv_cold | bootsw_turnoff_dip | met on the schematic: 16.537 mV (at most 20) at ss_lv_cold |
| switch | ff_lv_hot | switch_spread | met on the schematic: 1.09932 (at most 2) at ff_lv_hot |
| switch | ff_lv_hot | bootsw_turnoff_dip | met on the schematic: 15.003 mV (at most 20) at ff_lv_hot |
| switch | ff_hv_cold | switch_spread | met on the schematic: 1.04978 (at most 2) at ff_hv_cold |
| switch | ff_hv_cold | bootsw_turnoff_dip | met on the schematic: 14.17 mV (at most 20) at ff_hv_cold |
| switch | ss_low_rc | switch_spread | met on the schematic: 1.14388 (at most 2) at ss_low_rc |
| switch | ss_low_rc | bootsw_turnoff_dip | met on the schematic: 16.234 mV (at most 20) at ss_low_rc |
| switch | ff_high_rc | switch_spread | met on the schematic: 1.06637 (at most 2) at ff_high_rc |
| switch | ff_high_rc | bootsw_turnoff_dip | met on the schematic: 14.469 mV (at most 20) at ff_high_rc |
| clkgen | ss_lv_cold | clock_spacing | met on the schematic: 9 ps (at most 20) at ss_lv_cold |
| clkgen | ss_lv_cold | dac_order | met on the schematic: 0 (at most 0) at ss_lv_cold |
| clkgen | ff_lv_hot | clock_spacing | met on the schematic: 6.5 ps (at most 20) at ff_lv_hot |
| clkgen | ff_lv_hot | dac_order | met on the schematic: 0 (at most 0) at ff_lv_hot |
| clkgen | ff_hv_cold | clock_spacing | met on the schematic: 3 ps (at most 20) at ff_hv_cold |
| clkgen | ff_hv_cold | dac_order | met on the schematic: 0 (at most 0) at ff_hv_cold |
| clkgen | ss_low_rc | clock_spacing | met on the schematic: 8.1 ps (at most 20) at ss_low_rc |
| clkgen | ss_low_rc | dac_order | met on the schematic: 0 (at most 0) at ss_low_rc |
| clkgen | ff_high_rc | clock_spacing | met on the schematic: 5 ps (at most 20) at ff_high_rc |
| clkgen | ff_high_rc | dac_order | met on the schematic: 0 (at most 0) at ff_high_rc |

Rows missed or runs failed: 0.
