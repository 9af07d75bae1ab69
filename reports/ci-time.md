# CI time (specification 6.4)

The specification's limit: 60 minutes for `.ci/run` on a machine with 2 cores. Written by `make ci-time` (checks/citime.py); the step and test times below are those of the build /tmp/agil-ci-2cores-599e9500c73e/main/build (make (commit 599e9500c73e)). A benchmark, never a timed test.

## Whole runs of `.ci/run` on clean clones (reports/ci-runs.tsv)

| cores | wall time | exit | commit | date | tests |
|---|---|---|---|---|---|
| 2 | 9.4 min | 0 | 599e9500c73e | 2026-12-17 20:40 UTC | 537 passed, 1 xfailed in 302.11s (0:05:02) |

## Build steps of each cell (build/times.txt)

| cell | step | wall time | exit |
|---|---|---|---|
| cml_latch | currents | 3.0 s | 0 |
| cml_dff | currents | 7.1 s | 0 |
| cml_latch | devices | 0.0 s | 0 |
| cml_dff | devices | 0.0 s | 0 |
| cml_latch | footprints | 3.4 s | 0 |
| cml_dff | footprints | 3.4 s | 0 |
| cml_latch | layout | 0.3 s | 0 |
| cml_latch | assemble | 3.6 s | 0 |
| cml_dff | layout | 11.5 s | 0 |
| cml_dff | assemble | 10.6 s | 0 |
| cml_latch | signoff | 130.6 s | 0 |
| cml_dff | signoff | 138.6 s | 0 |

Sign-off steps of cml_dff (build/cml_dff/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 48.4 s |
| LVS | 7.3 s |
| pin labels | 0.4 s |
| LEF | 1.0 s |
| kit XOR | 0.7 s |
| match (drawn) | 0.7 s |
| match (router) | 0.0 s |
| electromigration | 2.0 s |
| extraction | 23.1 s |
| arrays | 96.3 s |
| benches | 41.8 s |
| corners applied | 0.1 s |
| sign-off | 138.3 s |

Sign-off steps of cml_latch (build/cml_latch/signoff.json; the layout steps run side by side):

| step | wall time |
|---|---|
| DRC cell | 23.1 s |
| LVS | 15.6 s |
| pin labels | 1.5 s |
| LEF | 2.6 s |
| kit XOR | 1.7 s |
| match (drawn) | 1.6 s |
| match (router) | 0.0 s |
| electromigration | 3.0 s |
| arrays | 49.4 s |
| extraction | 16.3 s |
| benches | 64.6 s |
| corners applied | 0.3 s |
| sign-off | 130.4 s |

## The slowest 20 of 538 tests (build/pytest.xml)

| wall time | test |
|---|---|
| 51.9 s | tests.test_array::test_dff_signoff_builds_and_passes_its_self_and_pair_arrays |
| 50.4 s | tests.test_faults::test_F5_leg_just_past_tolerance_fails_the_match_check |
| 30.3 s | tests.test_array::test_real_latch_array_passes_drc_and_lvs |
| 30.1 s | tests.test_array::test_real_pair_array_passes_drc_and_lvs |
| 22.9 s | tests.test_array::test_via_fault_inside_a_pcell_fails_the_array_lvs |
| 21.5 s | tests.test_faults::test_em_route_narrowed_fails_only_the_electromigration_gate[cml_latch] |
| 19.6 s | tests.test_faults::test_F6_spacing_cut_below_its_rule_fails_drc |
| 19.1 s | tests.test_faults::test_em_route_narrowed_fails_only_the_electromigration_gate[cml_dff] |
| 16.8 s | tests.test_match_drawn::test_F5b_drawn_detour_fails_the_drawn_match_alone_drc_and_lvs_clean |
| 15.7 s | tests.test_drc::test_kit_drc_spacing_cut_fails |
| 15.5 s | tests.test_drc::test_kit_drc_kcase_passes |
| 13.3 s | tests.test_drc::test_kit_drc_array_passes |
| 10.9 s | tests.test_array::test_pair_lvs_fails_on_one_changed_device[nets swapped] |
| 9.4 s | tests.test_array::test_pair_lvs_fails_on_one_changed_device[W] |
| 9.1 s | tests.test_array::test_one_via1_erased_inside_a_pcell_stays_erased_in_the_array |
| 8.7 s | tests.test_dff::test_divide_by_two_against_own_transient[150000000000.0-False] |
| 8.1 s | tests.test_faults::test_F1_layout_with_d_and_clk_swapped_fails_lvs |
| 8.0 s | tests.test_faults::test_unpatched_copy_passes_lvs |
| 8.0 s | tests.test_faults::test_layout_fault_fails_lvs_naming_it[F4_nx_minus_one-names2] |
| 7.5 s | tests.test_faults::test_layout_fault_fails_lvs_naming_it[F3_remove_tail_contact-names1] |
