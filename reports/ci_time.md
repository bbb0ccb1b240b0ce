# CI time on 2 cores

`python -m yoboot.qa.ci_time --cores 0,1` on commit e79f8dc, 2026-12-18: `bash .ci/run` in a clean clone with an empty HOME under `taskset -c 0,1`.

**1913 s (31.9 min)**, exit 0, 357 passed.

| step | wall s |
|---|---|
| signoff | 192 |
| static-ref | 215 |
| charact | 910 |
| views | 6 |
| reports | 3 |
| block | 50 |
| pytest | 722 |

Steps that `make test` runs side by side (static-ref beside signoff and charact) overlap, so the steps add up to more than the whole.

Ten slowest tests (pytest --durations, each on one worker):

| s | test |
|---|---|
| 329.2 | setup tests/test_adder_static.py::test_swapped_output_bits_fail |
| 116.9 | call tests/test_reproducible.py::test_captr1_build_equals_a_loaded_rebuild |
| 58.0 | setup tests/test_static.py::test_pg2_lvs_good_and_swapped |
| 48.2 | call tests/test_chain.py::test_chain_passes_on_schematics_and_fails_with_a_weaker_bootstrap |
| 42.9 | setup tests/test_chain_bench.py::test_hand_written_chain_agrees_with_the_bench |
| 36.3 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AND3_1] |
| 33.5 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AO21_1] |
| 33.0 | call tests/test_xor3.py::test_p_cut_from_msc_fails_function |
| 30.5 | call tests/test_search_answers.py::test_fmax_one_step_too_high_fails |
| 28.9 | setup tests/test_maj3.py::test_schematic_passes_at_tt |
