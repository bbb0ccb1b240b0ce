# CI time on 2 cores

`python -m yoboot.qa.ci_time --cores 0,1` on commit 5bdb969, 2026-12-18: `bash .ci/run` in a clean clone with an empty HOME under `taskset -c 0,1`.

**1744 s (29.1 min)**, exit 0, 344 passed.

| step | wall s |
|---|---|
| signoff | 186 |
| static-ref | 263 |
| charact | 951 |
| views | 4 |
| reports | 3 |
| block | 42 |
| pytest | 528 |

Steps that `make test` runs side by side (static-ref beside signoff and charact) overlap, so the steps add up to more than the whole.

Ten slowest tests (pytest --durations, each on one worker):

| s | test |
|---|---|
| 202.9 | setup tests/test_adder_static.py::test_swapped_output_bits_fail |
| 89.8 | call tests/test_reproducible.py::test_captr1_build_equals_a_loaded_rebuild |
| 51.3 | call tests/test_chain.py::test_chain_passes_on_schematics_and_fails_with_a_weaker_bootstrap |
| 47.9 | setup tests/test_static.py::test_pg2_lvs_good_and_swapped |
| 28.5 | setup tests/test_chain_bench.py::test_hand_written_chain_agrees_with_the_bench |
| 26.9 | call tests/test_maj3.py::test_p_cut_fails_lvs_and_function |
| 25.7 | call tests/test_search_answers.py::test_fmax_one_step_too_high_fails |
| 22.9 | call tests/test_xor3.py::test_p_cut_from_msc_fails_function |
| 20.9 | setup tests/test_maj3.py::test_schematic_passes_at_tt |
| 20.6 | call tests/test_search_answers.py::test_static_fmax_one_step_off_fails |
