# The damage catalogue (Iltri specification, section 4.9): each fault of the
# specification applied in CI, as a patch to a copy, with the test that applies
# it and the check that must catch it. Faults of the specification missing here
# are printed on the unmet list.
faults:
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/only_contact_removed.patch,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed]"}
  - {id: asymmetric_inputs_swapped, caught_by: lvs, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/asymmetric_inputs_swapped.patch,
     test: "tests/test_lvs.py::test_damage_caught[asymmetric_inputs_swapped]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/inner_node_cut.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/device_w_plus_1nm.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/device_l_plus_1nm.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/subckt_ports_swapped.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_slg_and2_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_slg_and2_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_slg_and2_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_tap,
     patch: tests/cases/drc/spacing_below_rule_iltri_tap.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_tap]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_fill1,
     patch: tests/cases/drc/spacing_below_rule_iltri_fill1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_fill1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_fill2,
     patch: tests/cases/drc/spacing_below_rule_iltri_fill2.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_fill2]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_fill4,
     patch: tests/cases/drc/spacing_below_rule_iltri_fill4.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_fill4]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_inv_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_inv_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_inv_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_inv_x2,
     patch: tests/cases/drc/spacing_below_rule_iltri_inv_x2.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_inv_x2]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_inv_x4,
     patch: tests/cases/drc/spacing_below_rule_iltri_inv_x4.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_inv_x4]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_buf_x2,
     patch: tests/cases/drc/spacing_below_rule_iltri_buf_x2.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_buf_x2]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_buf_x4,
     patch: tests/cases/drc/spacing_below_rule_iltri_buf_x4.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[iltri_buf_x4]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_slg_and2_x1,
     patch: tests/cases/lef/pin_off_shape.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_slg_and2_x1,
     patch: tests/cases/liberty/liberty_delay_halved.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved]"}
