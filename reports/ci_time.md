# CI time on 2 cores

`python -m yoboot.qa.ci_time --cores 0,1` on commit 226685a, 2026-12-18: `bash .ci/run` in a clean clone with an empty HOME under `taskset -c 0,1`.

**1806 s (30.1 min)**, exit 0, 357 passed.

| step | wall s |
|---|---|
| signoff | 168 |
| static-ref | 292 |
| charact | 915 |
| views | 5 |
| reports | 4 |
| block | 50 |
| pytest | 635 |

Steps that `make test` runs side by side (static-ref beside signoff and charact) overlap, so the steps add up to more than the whole.

Ten slowest tests (pytest --durations, each on one worker):

| s | test |
|---|---|
| 217.8 | setup tests/test_adder_static.py::test_swapped_output_bits_fail |
| 109.5 | call tests/test_reproducible.py::test_captr1_build_equals_a_loaded_rebuild |
| 65.7 | call tests/test_chain.py::test_chain_passes_on_schematics_and_fails_with_a_weaker_bootstrap |
| 60.8 | setup tests/test_static.py::test_pg2_lvs_good_and_swapped |
| 33.9 | setup tests/test_chain_bench.py::test_hand_written_chain_agrees_with_the_bench |
| 30.9 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AO21_1] |
| 30.6 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AND3_1] |
| 29.7 | call tests/test_search_answers.py::test_fmax_one_step_too_high_fails |
| 28.3 | call tests/test_xor3.py::test_p_cut_from_msc_fails_function |
| 28.2 | setup tests/test_maj3.py::test_schematic_passes_at_tt |
