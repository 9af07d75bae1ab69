# CI time (specification 6.4)

The specification's limit: 60 minutes for `.ci/run` on a machine with 2 cores. Written by `make ci-time` (checks/citime.py); the step and test times below are those of the build /tmp/agil-ci-2cores-9c3d543b3386/main/build (make (commit 9c3d543b3386)). A benchmark, never a timed test.

## Whole runs of `.ci/run` on clean clones (reports/ci-runs.tsv)

| cores | wall time | exit | commit | date | tests |
|---|---|---|---|---|---|
| 2 | 9.4 min | 0 | 599e9500c73e | 2026-12-17 20:40 UTC | 537 passed, 1 xfailed in 302.11s (0:05:02) |
| 2 | 19.7 min | 0 | 143535a219cf | 2026-12-17 22:10 UTC | 670 passed, 1 xfailed in 451.78s (0:07:31) |
| 2 | 14.2 min | 0 | b27c78435e6e | 2026-12-17 22:53 UTC | 771 passed, 1 xfailed in 377.19s (0:06:17) |
| 2 | 14.2 min | 0 | 9c3d543b3386 | 2026-12-17 23:26 UTC | 799 passed in 367.22s (0:06:07) |
| 8 | 5.2 min | 0 | 9c3d543b3386 | 2026-12-17 23:33 UTC | 799 passed in 122.98s (0:02:02) |

## Build steps of each cell (build/times.txt)

| cell | step | wall time | exit |
|---|---|---|---|
| cml_latch | currents | 3.5 s | 0 |
| cml_dff | currents | 8.0 s | 0 |
| gilbert_gain | currents | 1.9 s | 0 |
| cml_dff | devices | 0.0 s | 0 |
| cml_latch | devices | 0.0 s | 0 |
| gilbert_gain | devices | 0.0 s | 0 |
| cml_latch | footprints | 3.0 s | 0 |
| cml_dff | footprints | 3.1 s | 0 |
| cml_latch | layout | 0.1 s | 0 |
| gilbert_gain | footprints | 2.6 s | 0 |
| cml_dff | layout | 2.5 s | 0 |
| gilbert_gain | layout | 0.4 s | 0 |
| cml_latch | assemble | 2.3 s | 0 |
| cml_dff | assemble | 2.4 s | 0 |
| gilbert_gain | assemble | 2.7 s | 0 |
| cml_latch | signoff | 143.5 s | 0 |
| cml_dff | signoff | 218.5 s | 0 |
| gilbert_gain | signoff | 118.9 s | 0 |
| cml_latch | char | 61.2 s | 0 |
| block | route | 20.7 s | 0 |
| cml_latch | datasheet | 4.1 s | 0 |
| cml_dff | datasheet | 3.0 s | 0 |
| gilbert_gain | datasheet | 2.7 s | 0 |
| block | merge | 0.8 s | 0 |
| block | signoff | 23.9 s | 0 |
| cml_dff | char | 95.3 s | 0 |
| liberty | write | 0.1 s | 0 |
| cml_latch | resim | 12.4 s | 0 |
| cml_dff | resim | 20.7 s | 0 |
| liberty | check | 0.6 s | 0 |

Sign-off steps of cml_dff (build/cml_dff/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 27.9 s |
| LVS | 8.2 s |
| pin labels | 0.5 s |
| LEF | 1.1 s |
| kit XOR | 0.8 s |
| match (drawn) | 0.6 s |
| match (router) | 0.0 s |
| common centroid | 0.0 s |
| electromigration | 1.6 s |
| extraction | 15.1 s |
| arrays | 70.9 s |
| benches | 147.2 s |
| corners applied | 0.1 s |
| sign-off | 218.3 s |

Sign-off steps of cml_latch (build/cml_latch/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 25.3 s |
| LVS | 8.1 s |
| pin labels | 0.5 s |
| LEF | 0.9 s |
| kit XOR | 0.6 s |
| match (drawn) | 0.5 s |
| match (router) | 0.0 s |
| common centroid | 0.0 s |
| electromigration | 1.0 s |
| arrays | 41.0 s |
| extraction | 10.4 s |
| benches | 95.8 s |
| corners applied | 0.3 s |
| sign-off | 143.3 s |

Sign-off steps of gilbert_gain (build/gilbert_gain/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 23.8 s |
| LVS | 9.5 s |
| pin labels | 0.6 s |
| LEF | 1.2 s |
| kit XOR | 0.8 s |
| match (drawn) | 0.9 s |
| match (router) | 0.0 s |
| common centroid | 0.4 s |
| electromigration | 2.4 s |
| extraction | 16.6 s |
| arrays | 93.8 s |
| benches | 24.7 s |
| corners applied | 0.2 s |
| sign-off | 118.7 s |

## The slowest 20 of 799 tests (build/pytest.xml)

| wall time | test |
|---|---|
| 73.3 s | tests.test_signoff_steps::test_extraction_benches_and_corners_as_the_product_calls_them |
| 34.8 s | tests.test_array::test_dff_signoff_builds_and_judges_its_self_and_pair_arrays |
| 33.6 s | tests.test_faults::test_F5_leg_just_past_tolerance_fails_the_match_check |
| 23.4 s | tests.test_array::test_via_fault_inside_a_pcell_fails_the_array_lvs |
| 23.3 s | tests.test_array::test_real_pair_array_passes_drc_and_lvs |
| 19.5 s | tests.test_faults::test_em_route_narrowed_fails_only_the_electromigration_gate[cml_dff] |
| 18.9 s | tests.test_array::test_real_latch_array_passes_drc_and_lvs |
| 18.5 s | tests.test_match_drawn::test_F5b_drawn_detour_fails_the_drawn_match_alone_drc_and_lvs_clean |
| 18.0 s | tests.test_signoff_steps::test_each_layout_step_as_the_product_calls_it[array] |
| 17.5 s | tests.test_block::test_F9_lef_pin_off_its_shape_breaks_the_block |
| 17.0 s | tests.test_faults::test_em_route_narrowed_fails_only_the_electromigration_gate[cml_latch] |
| 13.0 s | tests.test_drc::test_kit_drc_kcase_passes |
| 12.8 s | tests.test_drc::test_kit_drc_array_passes |
| 12.6 s | tests.test_faults::test_F6_spacing_cut_below_its_rule_fails_drc |
| 12.3 s | tests.test_balance::test_a_balanced_pair_on_the_drawn_gds |
| 11.5 s | tests.test_signoff_steps::test_each_layout_step_as_the_product_calls_it[drc_cell] |
| 10.8 s | tests.test_drc::test_kit_drc_spacing_cut_fails |
| 9.6 s | tests.test_faults::test_F1_dff_layout_with_d_and_clk_swapped_fails_lvs |
| 8.8 s | tests.test_array::test_pair_lvs_fails_on_one_changed_device[nets swapped] |
| 8.2 s | tests.test_array::test_pair_lvs_fails_on_one_changed_device[W] |
