# CI time on 2 cores

`python -m yoboot.qa.ci_time --cores 0,1` on commit 10676ec, 2026-12-18: `bash .ci/run` in a clean clone with an empty HOME under `taskset -c 0,1`.

**2078 s (34.6 min)**, exit 0, 357 passed.

| step | wall s |
|---|---|
| static-ref | 226 |
| signoff | 274 |
| charact | 1035 |
| views | 5 |
| reports | 3 |
| block | 50 |
| pytest | 669 |

Steps that `make test` runs side by side (static-ref beside signoff and charact) overlap, so the steps add up to more than the whole.

Ten slowest tests (pytest --durations, each on one worker):

| s | test |
|---|---|
| 337.9 | setup tests/test_adder_static.py::test_swapped_output_bits_fail |
| 109.2 | call tests/test_reproducible.py::test_captr1_build_equals_a_loaded_rebuild |
| 55.4 | setup tests/test_static.py::test_pg2_lvs_good_and_swapped |
| 37.8 | setup tests/test_chain_bench.py::test_hand_written_chain_agrees_with_the_bench |
| 33.6 | call tests/test_maj3.py::test_p_cut_fails_lvs_and_function |
| 32.9 | call tests/test_chain.py::test_chain_passes_on_schematics_and_fails_with_a_weaker_bootstrap |
| 31.3 | setup tests/test_maj3.py::test_schematic_passes_at_tt |
| 31.2 | call tests/test_search_answers.py::test_fmax_one_step_too_high_fails |
| 24.7 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AND3_1] |
| 24.4 | call tests/test_stacked.py::test_a_an_swapped_fails_function[BN_AO21_1] |
