# Hand model vs schematic simulation

Model: `python -m ringvco.model`; schematic: `python -m ringvco.benches` (short form).
Difference = schematic/model - 1 where both are numbers.

| id | corner | unit | model | schematic | difference |
|---|---|---|---|---|---|
| CORE_BAND | tt | codes | 2 | 2 | +0% |
| CORE_BAND | ss | codes | 3 | 2 | -33% |
| CORE_BAND | ff | codes | 0 | 3 |  |
| CORE_OVERLAP | tt | % | 66.9439 | 69.6 | +4% |
| CORE_OVERLAP | ss | % | 0 | 67.08 |  |
| CORE_OVERLAP | ff | % | 68.5467 | 71.21 | +4% |
| CORE_FINE | tt | MHz | 526.642 | 342.3 | -35% |
| CORE_FINE | ss | MHz | 391.252 | 269.6 | -31% |
| CORE_FINE | ff | MHz | 730.432 | 403 | -45% |
| CORE_KVCO_RATIO | tt | ratio | 1.07968 | 1.187 | +10% |
| CORE_KVCO_RATIO | ss | ratio | 1.07469 | 1.279 | +19% |
| CORE_KVCO_RATIO | ff | ratio | 1.08315 | 1.124 | +4% |
| CORE_IDD | tt | mA | 0.616352 | 0.71727 | +16% |
| CORE_IDD | ss | mA | 0.647466 | 0.74588 | +15% |
| CORE_IDD | ff | mA | 0.579823 | 0.69732 | +20% |
| CORE_PUSH | tt | GHz/V | 0.0324429 | 0.39143 | +1107% |
| CORE_PUSH | ss | GHz/V | 0.0353273 | 1.007 | +2750% |
| CORE_PUSH | ff | GHz/V | 0.0259756 | 0.75192 | +2795% |
| CORE_START_RAMP | tt | periods | 6.19147 | 76.85 | +1141% |
| CORE_START_RAMP | ss | periods | 4.2319 | 85.43 | +1919% |
| CORE_START_RAMP | ff | periods | 7.3217 | 67.473 | +822% |
| CORE_START_EVEN | tt | periods | 6.19147 | 16.435 | +165% |
| CORE_START_EVEN | ss | periods | 4.2319 | 18.589 | +339% |
| CORE_START_EVEN | ff | periods | 7.3217 | 16.83 | +130% |
| CORE_PHASE_RMS | tt | deg | 1.17371 | - |  |
| CORE_PHASE_RMS | ss | deg | 1.32507 | - |  |
| CORE_PHASE_RMS | ff | deg | 0.96655 | - |  |
| CORE_PHASE_NOM | tt | deg | - | 0.0010878 |  |
| CORE_PHASE_NOM | ss | deg | - | 0.0015023 |  |
| CORE_PHASE_NOM | ff | deg | - | 0.00036365 |  |
| CORE_PN | tt | dBc/Hz | -86.0482 | - |  |
| CORE_PN | ss | dBc/Hz | -86.2954 | - |  |
| CORE_PN | ff | dBc/Hz | -86.0477 | - |  |
| DIV_IDD | tt | mA | 0.11712 | - |  |
| DIV_IDD | ss | mA | 0.105408 | - |  |
| DIV_IDD | ff | mA | 0.128832 | - |  |
| BUF_SWING | tt | mVpp | 250 | - |  |
| BUF_SWING | ss | mVpp | 250 | - |  |
| BUF_SWING | ff | mVpp | 250 | - |  |
| BUF_IDD | tt | mA | 5.5 | - |  |
| BUF_IDD | ss | mA | 5.5 | - |  |
| BUF_IDD | ff | mA | 5.5 | - |  |
