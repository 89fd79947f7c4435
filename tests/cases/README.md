# Planted faults

Each file or generator here plants one fault that the suite must catch. Modified kit files are
generated at test time outside the repository (pytest's tmp_path), never committed.

| case | caught by |
| --- | --- |
| `nonconvergent.sp` | `tests/test_sim_core.py::test_nonconvergent_deck_is_reported` |
| `missing_model.sp` | `tests/test_sim_core.py::test_missing_model_is_reported` |
| a model card with one changed parameter (generated) | `tests/test_sim_core.py::test_cache_invalidated_when_model_changes` |
| truncated raw file (generated) | `tests/test_sim_core.py::test_truncated_raw_is_an_error` |
| `acmx_wrong_card.txt` (card generated) | `tests/test_acmx.py::test_planted_wrong_card_is_caught` |
| DFFHQNx1 with clock and data swapped in a netlist copy (generated) | `tests/cases/test_fault_dff_swap.py` (pin capacitances per port move > 5 %) |
