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
| NAND2xp33_L pin A with `cell_rise`/`cell_fall` swapped (generated, `liberty_faults.swap_tables`) | `tests/cases/test_fault_liberty.py::test_a_rise_fall_swapped` |
| `capacitive_load_unit (1, pf)` instead of `(1, ff)` (generated, `liberty_faults.cap_unit_pf`) | `tests/cases/test_fault_liberty.py::test_b_capacitive_load_unit_off_by_1000` |
| NAND2xp33_L pin B `timing_sense` flipped (generated, `liberty_faults.flip_sense`) | `tests/cases/test_fault_liberty.py::test_c_timing_sense_flipped` |
| NAND2xp33_L MM0 (PMOS, gate A) with L doubled in a copy of the kit CDL (generated, `liberty_faults.cdl_length_doubled`) | `tests/cases/test_fault_liberty.py::test_d_transistor_length_doubled` |
| XOR2 table with an entry 2.5x its row and column (synthetic) | `tests/test_verify.py::test_sanity_flags_a_planted_outlier_and_passes_smooth_tables` |
| every gate of `zapex.gates.catalogue`, just inside and just past its limit, per side and kind (real outputs of `tests/cases/gates/` scaled or moved: `gate_cases.py`) | `tests/test_gates.py::test_case_just_inside_passes_just_past_fails` |
| `devices_written/` (two rows, nmos_rvt and pmos_rvt at tt 25 C, fitted by ZAPEX on its own LUTs cut to 35 mV; `make_devices_written.py`), in a copy: a row's VT0 moved so its recomputed held-out error is just past 5 %, a card model changed in its last digits, a card model without its row, a LUT of another run (generated) | `tests/test_devices_written.py` (the written-check fails; the unaltered copy and a row just inside pass) |
| a copy of the written ACMX reach (`out/devices/models/reach.csv`) naming a cell whose playback points miss 5 %, and one naming a cell without rows (generated from `tests/cases/reach/`) | `tests/test_playback_reach.py::test_check_reads_the_written_reach_and_a_planted_miss_fails` |
| BUFx4_R's C-V deck with its output Y left floating at ff 0.77 V 0 C (generated: the deck before the fix; its operating points run away to 1e7 A) | `tests/test_predict_defect.py::test_a_runaway_operating_point_is_a_failed_run` |
