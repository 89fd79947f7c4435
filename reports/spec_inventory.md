# The specification, clause by clause

Every clause of the specification (its sections: User, Inputs, Outputs, Invariants, Parts, Faults CI must catch,
Next release, the test-input rule, the CI check) with how ZAPEX shows it. `shown by` is one or more of:
`test <file>::<name>` (a test of the suite), `gate <name>` (a gated figure that `make run` records in
reports/figures.csv and that passes), `written <cell>` (the cell stands in the committed libraries at nominal and
reduced VDD, reports/lib/), `ci` (the CI record of the landing, `issues ci`: the only check this repository cannot
hold) or `unmet` (not built or not met: its row, by the clause's id, is in reports/unmet.md, "Not yet built"). tests/test_inventory.py walks this table: a clause with neither a passing
check nor its row fails, and so does a row for a clause whose checks now pass.

Regenerate: by hand, clause by clause, when the specification or a check changes (the test says what is missing).

| id | section | clause | shown by |
| --- | --- | --- | --- |
| `user.extrapolated` | User | anything below -40 C extrapolates the models, and every report says so | test tests/test_report.py::test_sub_minus_40_marked, test tests/test_process_corners.py::test_cold_library_says_extrapolated, test tests/test_inventory.py::test_every_report_naming_a_cold_corner_says_extrapolated, unmet |
| `pre.tools` | (preamble) | Python 3.11 with numpy, scipy, pandas, matplotlib, lmfit and pytest; ngspice 45 in batch mode loads bsimcmg.osdi and the kit's 7nm_TT.pm | test tests/test_devices.py::test_fit_converged_and_domain, test tests/test_sim_core.py::test_missing_model_is_reported |
| `in.models` | Inputs | ASAP7 device models: nfet and pfet cards per flavour | test tests/test_devices.py::test_vt0_monotone_by_flavour |
| `in.cells` | Inputs | cell netlists for the seven cells | test tests/test_corners.py::test_default_cells_are_the_seven, test tests/test_extracted.py::test_extracted_netlist_in_ngspice_form |
| `in.corners` | Inputs | a corner list: VDD values, temperatures and flavour | test tests/test_corners.py::test_default_corner_list, test tests/test_corners.py::test_bad_entries_rejected |
| `out.luts` | Outputs | ID(VGS, VDS) and gm/ID look-up tables on a stated grid (npz plus CSV header), one file per device and corner | test tests/test_devices_written.py::test_a_missing_or_foreign_lut_fails, test tests/test_devices_written.py::test_the_unaltered_copy_passes_and_recomputes_each_rows_own_error |
| `out.4pm` | Outputs | VT0, IS and n per device, flavour and temperature by the gm/ID method (VDS = phi_t/2, gm/ID = 0.531 of its maximum, ID = 0.88 IS, n from the weak-inversion asymptote) | test tests/test_devices.py::test_gmid_against_golden, test tests/test_devices.py::test_fit_converged_and_domain |
| `out.ieff` | Outputs | I_H, I_L and I_3 per device; stack coefficients refitted to the kit's inverter, NAND2/NOR2 and NAND3/NOR3 transient currents | test tests/test_ieff.py::test_ieff_matches_direct_dc, test tests/test_ieff.py::test_coeffs_reproduce_transients |
| `out.liberty` | Outputs | NLDM Liberty (cell_rise, cell_fall, rise_transition, fall_transition) for the seven cells at nominal VDD and one reduced-VDD corner, from direct ngspice transients | test tests/test_liberty.py::test_written_library_reads_back, test tests/test_tools.py::test_merged_library_passes_opensta_and_yosys |
| `out.header` | Outputs | thresholds, units, index grids and derate read from the shipped header and matched | test tests/test_liberty.py::test_written_library_reads_back, test tests/test_process_corners.py::test_ss_library_header, unmet |
| `out.pins` | Outputs | full pin groups, function strings, related_pin and timing_sense | test tests/test_liberty.py::test_function_matches_shipped, test tests/test_liberty.py::test_xor_arcs_opposite_sense_and_defaults |
| `out.predict` | Outputs | a delay prediction per arc from the fitted model, t = integral of C dV over I, C from simulated C-V data | test tests/test_predict.py::test_integral_matches_closed_form, test tests/test_predict.py::test_cv_charge_matches_transient_charge |
| `out.histograms` | Outputs | error histograms, not single numbers | test tests/test_report.py::test_every_flavour_and_temperature |
| `cell.INVx1_ASAP7_75t_R` | Inputs, Outputs | INVx1_ASAP7_75t_R in the Liberty at nominal and reduced VDD | written INVx1_ASAP7_75t_R |
| `cell.NAND2xp33_ASAP7_75t_L` | Inputs, Outputs | NAND2xp33_ASAP7_75t_L in the Liberty at nominal and reduced VDD | written NAND2xp33_ASAP7_75t_L |
| `cell.NOR3xp33_ASAP7_75t_SL` | Inputs, Outputs | NOR3xp33_ASAP7_75t_SL in the Liberty at nominal and reduced VDD | written NOR3xp33_ASAP7_75t_SL |
| `cell.AOI22xp5_ASAP7_75t_R` | Inputs, Outputs | AOI22xp5_ASAP7_75t_R in the Liberty at nominal and reduced VDD | written AOI22xp5_ASAP7_75t_R |
| `cell.OAI211xp5_ASAP7_75t_SL` | Inputs, Outputs | OAI211xp5_ASAP7_75t_SL in the Liberty at nominal and reduced VDD | written OAI211xp5_ASAP7_75t_SL |
| `cell.XOR2xp5_ASAP7_75t_L` | Inputs, Outputs | XOR2xp5_ASAP7_75t_L in the Liberty at nominal and reduced VDD | written XOR2xp5_ASAP7_75t_L |
| `cell.BUFx4_ASAP7_75t_R` | Inputs, Outputs | BUFx4_ASAP7_75t_R in the Liberty at nominal and reduced VDD | written BUFx4_ASAP7_75t_R |
| `inv.ir` | Invariants | i_r = 2.12 from eq. 35 (i_f = 3, VDS = phi_t/2); 0.531 and 0.88 recomputed in tests before any fit uses them | test tests/test_devices.py::test_threshold_invariants_recomputed |
| `inv.lecture` | Invariants | the lecture's published stack coefficients are compared only, never used as pass marks | test tests/test_ieff.py::test_coeffs_reproduce_transients |
| `inv.heldout` | Invariants | fitted ID against direct ngspice on bias points held out of the fit: worst error at most 5 % | gate devices.heldout_4pm, test tests/test_devices_written.py::test_one_row_just_past_is_left_out_the_others_stay |
| `inv.vt0_order` | Invariants | fitted VT0 monotone across SL < L < R | gate devices.vt0_order, test tests/test_devices.py::test_vt0_monotone_by_flavour |
| `inv.shipped_plain` | Invariants | Liberty at nominal VDD against the shipped tables: median error at most 25 %, plain netlists | test tests/test_liberty.py::test_inv_against_shipped, unmet |
| `inv.predict` | Invariants | predicted delay against the direct-run Liberty: spread per flavour; any bound wider than 10 % states its measured cause | test tests/test_predict.py::test_inv_prediction_vs_direct_transient, unmet |
| `part.dc` | Parts | DC sweeps: one model load, many points via .dc nested sweeps | test tests/test_sim_core.py::test_raw_reader_matches_spicelib |
| `part.cv` | Parts | C-V via AC | test tests/test_predict.py::test_cv_charge_matches_transient_charge |
| `part.tran` | Parts | transients with .measure | test tests/test_sim_core.py::test_failed_measure_is_reported, test tests/test_liberty.py::test_short_window_is_a_failure |
| `part.raw` | Parts | raw-file reader: own binary parser in numpy, cross-checked against spicelib on one file | test tests/test_sim_core.py::test_raw_reader_matches_spicelib, test tests/test_sim_core.py::test_truncated_raw_is_an_error |
| `part.cache` | Parts | cache keyed by deck hash | test tests/test_sim_core.py::test_cache_hit_starts_no_ngspice, test tests/test_sim_core.py::test_cache_invalidated_when_model_changes |
| `part.fits` | Parts | extractors and lmfit fits, with convergence checks and fit residual reports | test tests/test_devices.py::test_fit_converged_and_domain, test tests/test_devices_written.py::test_a_fit_that_did_not_converge_is_left_out |
| `part.writer` | Parts | Liberty writer, one file per cell and corner, merged by make | test tests/test_liberty.py::test_written_library_reads_back, test tests/test_tools.py::test_merged_library_passes_opensta_and_yosys |
| `fault.card` | Faults CI must catch | R model card swapped for SL on one device: VT0 falls outside its tolerance | test tests/test_devices.py::test_planted_swapped_card_is_caught |
| `fault.is_nA` | Faults CI must catch | IS written in nA as A | test tests/test_devices.py::test_planted_is_in_nA_rejected |
| `fault.nfin` | Faults CI must catch | fin count doubled on one series NMOS in NAND2xp33: the fall arc moves beyond tolerance, the rise arc does not | test tests/cases/test_fault_nand2.py::test_doubled_series_nmos_moves_fall_not_rise |
| `next.corners` | Next release | FF and SS corners | test tests/test_process_corners.py::test_ss_table_against_shipped_ss, test tests/test_process_corners.py::test_ss_library_header |
| `next.temps` | Next release | full temperature sweep with the threshold-voltage and slope-factor trend versus T | test tests/test_process_corners.py::test_vt0_linear_law |
| `next.flops` | Next release | flip-flop cells, with setup and hold found by bisection at reduced VDD | test tests/test_sequential.py::test_setup_and_hold_bisection_converge, unmet |
| `tests.layout` | (test inputs) | test inputs the project writes itself in tests/cases/, files taken from elsewhere in tests/fixtures/ | test tests/test_inventory.py::test_test_inputs_are_in_their_folders |
| `ci.fresh` | the CI check | run ngspice on a fixed sample of cells or nets and write the models afresh | test tests/test_tools.py::test_merged_library_passes_opensta_and_yosys, test tests/test_extracted.py::test_inv_extracted_against_kit |
| `ci.sta` | the CI check | OpenSTA reads every Liberty file written with no error or warning | test tests/test_committed_libraries.py::test_opensta_reads_and_yosys_maps, test tests/test_tools.py::test_merged_library_passes_opensta_and_yosys |
| `ci.spef` | the CI check | OpenSTA reads every SPEF file written with no error or warning | unmet |
| `ci.sdf` | the CI check | OpenSTA reads every SDF file written with no error or warning | test tests/test_verify.py::test_sdf_round_trip_reproduces_liberty_arrival |
| `ci.yosys` | the CI check | Yosys maps a small design with any cell library written | test tests/test_committed_libraries.py::test_opensta_reads_and_yosys_maps, test tests/test_tools.py::test_merged_library_passes_opensta_and_yosys |
| `ci.playback` | the CI check | a model that neither tool reads is played back in ngspice against the transistor netlist | test tests/test_acmx.py::test_playback_one_arc_on_the_drop_in_card |
| `ci.extracted` | the CI check | median error at most 10 % against the kit's shipped timing tables (extracted netlists) | gate shipped.delay, gate shipped.transition, gate design.arrival, test tests/test_extracted.py::test_inv_extracted_against_kit, test tests/test_design.py::test_kit_against_itself_and_a_planted_fault_in_a_copy |
| `ci.plain` | the CI check | median error at most 25 % against the kit's shipped timing tables (plain netlists) | test tests/test_liberty.py::test_inv_against_shipped, test tests/test_judge.py::test_the_netlists_choose_the_bound |
| `ci.heldout` | the CI check | worst error at most 5 % over points that the fit never saw | gate devices.heldout_4pm, gate devices.heldout_acmx |
| `ci.paths` | the CI check | worst error at most 10 % over whole timed paths | gate paths.end_to_end, test tests/test_verify.py::test_path_through_all_seven_cells_within_bound |
| `ci.reason` | the CI check | a wider bound needs a measured reason | unmet |
| `ci.fault_swap` | the CI check | planted: rise and fall swapped on an arc where they differ by more than the tolerance | test tests/cases/test_fault_liberty.py::test_a_rise_fall_swapped |
| `ci.fault_unit` | the CI check | planted: a unit off by 1000 | test tests/cases/test_fault_liberty.py::test_b_capacitive_load_unit_off_by_1000 |
| `ci.fault_sense` | the CI check | planted: a wrong timing sense | test tests/cases/test_fault_liberty.py::test_c_timing_sense_flipped |
| `ci.fault_length` | the CI check | planted: one transistor's length doubled | test tests/cases/test_fault_liberty.py::test_d_transistor_length_doubled |
| `ci.60min` | the CI check | CI ends within 60 minutes | ci |
