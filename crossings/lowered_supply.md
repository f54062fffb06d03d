# Self-test against a lowered supply

These figures come from the extracted layouts of pa_core and bias and the schematics of the other blocks, written by measure/lowered_supply.py (`make lowered-supply`) from `signoff sim signoff/wold_tx.toml` at the typical corner with VDD_PA and VDDA lowered together, on revision 98c83e2 on 2026-12-23.
OP1dB and gain come from tx_power. The strobes come from tx_top, whose windows are fixed by the nominal detector law.

| Supply | OP1dB | Gain | DET at the function drive | Its window | Result after the function-drive strobe |
|---|---|---|---|---|---|
| 2.2 V | 8.46 dBm | 15.97 dB | 0.554 V | 0.475 to 0.947 V | TEST_PASS |
| 2.0 V | 6.18 dBm | 15.48 dB | 0.462 V | 0.432 to 0.949 V | TEST_PASS |
| 1.9 V | 4.39 dBm | 15.09 dB | 0.411 V | 0.410 to 0.950 V | TEST_PASS |
| 1.8 V | 2.08 dBm | 14.49 dB | 0.357 V | 0.389 to 0.951 V | TEST_FAIL |
