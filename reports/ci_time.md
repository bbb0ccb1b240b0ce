# CI time on 2 cores

`python -m yoboot.qa.ci_time --cores 0,1` on commit 7f49495, 2026-12-17: `bash .ci/run` in a clean clone with an empty HOME under `taskset -c 0,1`.

**1513 s (25.2 min)**, exit 0, 331 passed.

| step | wall s |
|---|---|
| signoff | 161 |
| static-ref | 266 |
| charact | 694 |
| views | 5 |
| reports | 3 |
| block | 48 |
| pytest | 574 |

Steps that `make test` runs side by side (static-ref beside signoff and charact) overlap, so the steps add up to more than the whole.

Ten slowest tests (pytest --durations, each on one worker):

| s | test |
|---|---|
| 242.3 | setup tests/test_adder_static.py::test_swapped_output_bits_fail |
| 108.2 | call tests/test_reproducible.py::test_captr1_build_equals_a_loaded_rebuild |
| 53.8 | call tests/test_chain.py::test_chain_passes_on_schematics_and_fails_with_a_weaker_bootstrap |
| 53.6 | setup tests/test_static.py::test_pg2_lvs_good_and_swapped |
| 31.2 | setup tests/test_chain_bench.py::test_hand_written_chain_agrees_with_the_bench |
| 28.1 | call tests/test_search_answers.py::test_fmax_one_step_too_high_fails |
| 27.4 | call tests/test_maj3.py::test_p_cut_fails_lvs_and_function |
| 25.4 | setup tests/test_maj3.py::test_schematic_passes_at_tt |
| 23.3 | call tests/test_search_answers.py::test_static_fmax_one_step_off_fails |
| 23.0 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AO21_1] |
