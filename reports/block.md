# Block cml_shiftreg_div2 (specification 6.2)

Run: make (commit 4e7b92afe62a); the block's steps `python3 -m checks.block route`, `merge` and `signoff`. Every figure below is from that run.

## Cells, area, wire

| cells used | cml_dff x 2, cml_latch x 1 |
|---|---|
| placement | u_div cml_dff at (25.5, 42) um FS; u_ff cml_dff at (71.5, 21) um N; u_lock cml_latch at (85.5, 42) um FS |
| die | 145.0 x 84.0 um, 2 rows of AGILSite |
| cell area | 3150.0 um2, utilisation 60.0 % (OpenROAD's report_design_area) |
| signal wire length | 851.0 um (the detailed router's total) |
| OpenROAD run | 29.9 s, one thread |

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
| CLK_P CLK_N | 177.785 | 130.075 | 47.710 | 0.500 | UNMET |
| DIV_P DIV_N | 75.430 | 90.430 | 15.000 | 0.500 | UNMET |
| D_P D_N | 44.285 | 76.285 | 32.000 | 0.442 | UNMET |
| Q_P Q_N | 81.785 | 73.785 | 8.000 | 0.500 | UNMET |
| S_P S_N | 23.790 | 20.790 | 3.000 | 0.207 | UNMET |

## Electromigration of the block's power wiring (5.7)

Worst rail stretch between two straps: GND rail y=42 x=97..107, 2.019 mA against 2.500 mA (Metal1 2.5 um), drawn by 2 cell(s) (u_ff, u_lock); at most 2 cells between two straps on any rail.
Worst item of all: rail GND rail y=42 x=97..107 (Metal1), ratio 0.8075.

| kind | items | worst ratio |
|---|---|---|
| rail | 41 | 0.8075 |
| strap via | 38 | 0.5402 |
| strap | 25 | 0.0917 |
| route | 11 | 0.0604 |

## Timing (6.3)

Slack per corner: not run: needs the Liberty files (lib/agil_typical.lib, lib/agil_slow.lib, issue 9); no SDC is written yet.
