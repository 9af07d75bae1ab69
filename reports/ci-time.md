# CI time (specification 6.4)

The specification's limit: 60 minutes for `.ci/run` on a machine with 2 cores. Written by `make ci-time` (checks/citime.py); the step and test times below are those of the build /tmp/agil-ci-2cores-b27c78435e6e/main/build (make (commit b27c78435e6e)). A benchmark, never a timed test.

## Whole runs of `.ci/run` on clean clones (reports/ci-runs.tsv)

| cores | wall time | exit | commit | date | tests |
|---|---|---|---|---|---|
| 2 | 9.4 min | 0 | 599e9500c73e | 2026-12-17 20:40 UTC | 537 passed, 1 xfailed in 302.11s (0:05:02) |
| 2 | 19.7 min | 0 | 143535a219cf | 2026-12-17 22:10 UTC | 670 passed, 1 xfailed in 451.78s (0:07:31) |
| 2 | 14.2 min | 0 | b27c78435e6e | 2026-12-17 22:53 UTC | 771 passed, 1 xfailed in 377.19s (0:06:17) |

## Build steps of each cell (build/times.txt)

| cell | step | wall time | exit |
|---|---|---|---|
| cml_latch | currents | 3.5 s | 0 |
| cml_dff | currents | 7.1 s | 0 |
| gilbert_gain | currents | 1.3 s | 0 |
| cml_dff | devices | 0.0 s | 0 |
| cml_latch | devices | 0.0 s | 0 |
| gilbert_gain | devices | 0.0 s | 0 |
| cml_dff | footprints | 2.5 s | 0 |
| cml_latch | footprints | 2.6 s | 0 |
| gilbert_gain | footprints | 2.4 s | 0 |
| cml_latch | layout | 0.2 s | 0 |
| gilbert_gain | layout | 0.4 s | 0 |
| cml_dff | layout | 4.6 s | 0 |
| cml_latch | assemble | 2.3 s | 0 |
| gilbert_gain | assemble | 2.3 s | 0 |
| cml_dff | assemble | 2.5 s | 0 |
| cml_latch | signoff | 155.7 s | 0 |
| cml_dff | signoff | 220.5 s | 0 |
| gilbert_gain | signoff | 113.5 s | 0 |
| cml_latch | char | 54.6 s | 0 |
| block | route | 18.0 s | 0 |
| cml_latch | datasheet | 4.5 s | 0 |
| cml_dff | datasheet | 3.3 s | 0 |
| gilbert_gain | datasheet | 3.3 s | 0 |
| block | merge | 0.8 s | 0 |
| block | signoff | 26.2 s | 0 |
| cml_dff | char | 88.2 s | 0 |
| liberty | write | 0.2 s | 0 |
| cml_latch | resim | 11.9 s | 0 |
| cml_dff | resim | 20.5 s | 0 |
| liberty | check | 0.5 s | 0 |

Sign-off steps of cml_dff (build/cml_dff/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 26.5 s |
| LVS | 9.3 s |
| pin labels | 0.4 s |
| LEF | 0.5 s |
| kit XOR | 0.3 s |
| match (drawn) | 0.5 s |
| match (router) | 0.0 s |
| common centroid | 0.0 s |
| electromigration | 0.6 s |
| extraction | 17.3 s |
| arrays | 61.6 s |
| benches | 158.4 s |
| corners applied | 0.1 s |
| sign-off | 220.2 s |

Sign-off steps of cml_latch (build/cml_latch/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 24.0 s |
| LVS | 9.3 s |
| pin labels | 0.5 s |
| LEF | 0.8 s |
| kit XOR | 0.5 s |
| match (drawn) | 0.4 s |
| match (router) | 0.0 s |
| common centroid | 0.0 s |
| electromigration | 0.8 s |
| arrays | 36.5 s |
| extraction | 12.5 s |
| benches | 106.5 s |
| corners applied | 0.2 s |
| sign-off | 155.5 s |

Sign-off steps of gilbert_gain (build/gilbert_gain/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 21.4 s |
| LVS | 5.3 s |
| pin labels | 0.3 s |
| LEF | 0.6 s |
| kit XOR | 0.6 s |
| match (drawn) | 0.4 s |
| match (router) | 0.0 s |
| common centroid | 0.2 s |
| electromigration | 1.0 s |
| extraction | 14.0 s |
| arrays | 87.7 s |
| benches | 25.3 s |
| corners applied | 0.2 s |
| sign-off | 113.3 s |

## The slowest 20 of 772 tests (build/pytest.xml)

| wall time | test |
|---|---|
| 80.2 s | tests.test_signoff_steps::test_extraction_benches_and_corners_as_the_product_calls_them |
| 38.5 s | tests.test_faults::test_F5_leg_just_past_tolerance_fails_the_match_check |
| 37.9 s | tests.test_array::test_dff_signoff_builds_and_passes_its_self_and_pair_arrays |
| 28.6 s | tests.test_signoff_steps::test_each_layout_step_as_the_product_calls_it[array] |
| 25.2 s | tests.test_array::test_via_fault_inside_a_pcell_fails_the_array_lvs |
| 24.9 s | tests.test_array::test_real_pair_array_passes_drc_and_lvs |
| 20.6 s | tests.test_array::test_real_latch_array_passes_drc_and_lvs |
| 20.1 s | tests.test_faults::test_em_route_narrowed_fails_only_the_electromigration_gate[cml_latch] |
| 19.3 s | tests.test_block::test_F9_lef_pin_off_its_shape_breaks_the_block |
| 18.6 s | tests.test_faults::test_em_route_narrowed_fails_only_the_electromigration_gate[cml_dff] |
| 18.6 s | tests.test_match_drawn::test_F5b_drawn_detour_fails_the_drawn_match_alone_drc_and_lvs_clean |
| 14.3 s | tests.test_drc::test_kit_drc_kcase_passes |
| 13.7 s | tests.test_faults::test_F6_spacing_cut_below_its_rule_fails_drc |
| 12.8 s | tests.test_balance::test_a_balanced_pair_on_the_drawn_gds |
| 12.2 s | tests.test_signoff_steps::test_each_layout_step_as_the_product_calls_it[drc_cell] |
| 11.7 s | tests.test_drc::test_kit_drc_array_passes |
| 11.1 s | tests.test_drc::test_kit_drc_spacing_cut_fails |
| 8.4 s | tests.test_array::test_pair_lvs_fails_on_one_changed_device[nets swapped] |
| 8.2 s | tests.test_array::test_pair_lvs_fails_on_one_changed_device[W] |
| 7.3 s | tests.test_array::test_one_via1_erased_inside_a_pcell_stays_erased_in_the_array |
