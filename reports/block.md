# Block cml_shiftreg_div2 (specification 6.2)

Run: make (commit 9c3d543b3386); the block's steps `python3 -m checks.block route`, `merge` and `signoff`. Every figure below is from that run.

## Cells, area, wire

| cells used | cml_dff x 2, cml_latch x 1, gilbert_gain x 1 |
|---|---|
| placement | u_div cml_dff at (19.5, 42) um FS; u_ff cml_dff at (79.5, 42) um FS; u_gain gilbert_gain at (112.5, 21) um N; u_lock cml_latch at (82.5, 21) um N |
| die | 175.0 x 84.0 um, 2 rows of AGILSite |
| cell area | 4253.0 um2, utilisation 65.0 % (OpenROAD's report_design_area) |
| signal wire length | 985.0 um (the detailed router's total) |
| OpenROAD run | 20.1 s, one thread |

## Gates

| gate | verdict | reason |
|---|---|---|
| site LEF | PASS | - |
| block netlist | PASS | - |
| OpenROAD | PASS | - |
| DRC block | PASS | - |
| LVS block | PASS | - |
| electromigration (block) | PASS | - |
| pairs measured | PASS | - |

DRC (5.2, the kit's run_drc.py, --no_density, main and maximal decks): 0 items. LVS (5.3, the kit's run_lvs.py, strict ports, against blocks/cml_shiftreg_div2.v written as SPICE): PASS.

## Differential pairs (5.4, drawn on the block GDS)

OpenROAD routes each leg on its own, so the legs differ; a pair over the tolerance is an unmet-list figure.

| pair | leg P (um) | leg N (um) | mismatch (um) | tolerance (um) | verdict |
|---|---|---|---|---|---|
| CLK_P CLK_N | 155.285 | 135.075 | 20.210 | 0.500 | UNMET |
| DIV_P DIV_N | 95.430 | 111.430 | 16.000 | 0.500 | UNMET |
| G_P G_N | 82.290 | 23.790 | 58.500 | 0.237 | UNMET |
| IN_P IN_N | 76.285 | 88.785 | 12.500 | 0.500 | UNMET |
| Q_P Q_N | 52.785 | 49.785 | 3.000 | 0.497 | UNMET |
| S_P S_N | 33.790 | 23.790 | 10.000 | 0.237 | UNMET |

## Electromigration of the block's power wiring (5.7)

Worst rail stretch between two straps: GND rail y=42 x=117..127, 2.021 mA against 2.500 mA (Metal1 2.5 um), drawn by 2 cell(s) (u_ff, u_gain); at most 2 cells between two straps on any rail.
Worst item of all: rail GND rail y=42 x=117..127 (Metal1), ratio 0.8085.

| kind | items | worst ratio |
|---|---|---|
| rail | 50 | 0.8085 |
| strap via | 47 | 0.5411 |
| strap | 31 | 0.0918 |
| route | 13 | 0.0613 |

## Timing (6.3)

Slack per corner: not run: needs the Liberty files (lib/, issue 9); no SDC is written yet.
