# The damage catalogue (Iltri specification, section 4.9): each fault of the
# specification planted in CI on each built cell it applies to, as a patch or a
# case (`patch:`) that its test applies to a copy, with that test and the check
# that must catch it (alone: the check named catches it by itself, as the
# specification says). One entry per fault and cell. Which cells a fault
# applies to is decided from the cells' data by iltri/faults.py (`applies`);
# tests/test_faults.py fails on a built cell that lacks a fault that applies to
# it, and the unmet list prints every such (fault, cell) pair.
faults:
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/only_contact_removed-iltri_slg_and2_x1.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_slg_and2_x1]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lvs/only_contact_removed-iltri_slg_facarry_x1.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_slg_facarry_x1]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_inv_x1,
     patch: tests/cases/lvs/only_contact_removed-iltri_inv_x1.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_inv_x1]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_inv_x2,
     patch: tests/cases/lvs/only_contact_removed-iltri_inv_x2.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_inv_x2]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_inv_x4,
     patch: tests/cases/lvs/only_contact_removed-iltri_inv_x4.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_inv_x4]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_buf_x2,
     patch: tests/cases/lvs/only_contact_removed-iltri_buf_x2.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_buf_x2]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_buf_x4,
     patch: tests/cases/lvs/only_contact_removed-iltri_buf_x4.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_buf_x4]"}
  - {id: asymmetric_inputs_swapped, caught_by: lvs, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/asymmetric_inputs_swapped-iltri_slg_and2_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[asymmetric_inputs_swapped-iltri_slg_and2_x1]"}
  - {id: asymmetric_inputs_swapped, caught_by: lvs, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lvs/asymmetric_inputs_swapped-iltri_slg_facarry_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[asymmetric_inputs_swapped-iltri_slg_facarry_x1]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/inner_node_cut-iltri_slg_and2_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut-iltri_slg_and2_x1]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lvs/inner_node_cut-iltri_slg_facarry_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut-iltri_slg_facarry_x1]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_buf_x2,
     patch: tests/cases/lvs/inner_node_cut-iltri_buf_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut-iltri_buf_x2]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_buf_x4,
     patch: tests/cases/lvs/inner_node_cut-iltri_buf_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut-iltri_buf_x4]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_slg_and2_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_slg_and2_x1]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_slg_facarry_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_slg_facarry_x1]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_inv_x1,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_inv_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_inv_x1]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_inv_x2,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_inv_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_inv_x2]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_inv_x4,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_inv_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_inv_x4]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_buf_x2,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_buf_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_buf_x2]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_buf_x4,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_buf_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_buf_x4]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_slg_and2_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_slg_and2_x1]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_slg_facarry_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_slg_facarry_x1]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_inv_x1,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_inv_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_inv_x1]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_inv_x2,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_inv_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_inv_x2]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_inv_x4,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_inv_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_inv_x4]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_buf_x2,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_buf_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_buf_x2]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_buf_x4,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_buf_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_buf_x4]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_slg_and2_x1,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_slg_and2_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_slg_and2_x1]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_slg_facarry_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_slg_facarry_x1]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_inv_x1,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_inv_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_inv_x1]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_inv_x2,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_inv_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_inv_x2]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_inv_x4,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_inv_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_inv_x4]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_buf_x2,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_buf_x2.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_buf_x2]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_buf_x4,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_buf_x4.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_buf_x4]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_slg_and2_x1,
     patch: tests/cases/lef/pin_off_shape-iltri_slg_and2_x1.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_slg_and2_x1]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_slg_facarry_x1,
     patch: tests/cases/lef/pin_off_shape-iltri_slg_facarry_x1.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_slg_facarry_x1]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_inv_x1,
     patch: tests/cases/lef/pin_off_shape-iltri_inv_x1.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_inv_x1]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_inv_x2,
     patch: tests/cases/lef/pin_off_shape-iltri_inv_x2.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_inv_x2]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_inv_x4,
     patch: tests/cases/lef/pin_off_shape-iltri_inv_x4.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_inv_x4]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_buf_x2,
     patch: tests/cases/lef/pin_off_shape-iltri_buf_x2.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_buf_x2]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_buf_x4,
     patch: tests/cases/lef/pin_off_shape-iltri_buf_x4.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_buf_x4]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_slg_and2_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_slg_and2_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_slg_and2_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_slg_facarry_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_slg_facarry_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_slg_facarry_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_tap,
     patch: tests/cases/drc/spacing_below_rule_iltri_tap.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_tap]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_fill1,
     patch: tests/cases/drc/spacing_below_rule_iltri_fill1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_fill1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_fill2,
     patch: tests/cases/drc/spacing_below_rule_iltri_fill2.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_fill2]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_fill4,
     patch: tests/cases/drc/spacing_below_rule_iltri_fill4.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_fill4]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_inv_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_inv_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_inv_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_inv_x2,
     patch: tests/cases/drc/spacing_below_rule_iltri_inv_x2.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_inv_x2]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_inv_x4,
     patch: tests/cases/drc/spacing_below_rule_iltri_inv_x4.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_inv_x4]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_buf_x2,
     patch: tests/cases/drc/spacing_below_rule_iltri_buf_x2.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_buf_x2]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_buf_x4,
     patch: tests/cases/drc/spacing_below_rule_iltri_buf_x4.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_buf_x4]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_slg_and2_x1,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_slg_and2_x1.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_slg_and2_x1]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_slg_facarry_x1,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_slg_facarry_x1.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_slg_facarry_x1]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_inv_x1,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_inv_x1.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_inv_x1]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_inv_x2,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_inv_x2.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_inv_x2]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_inv_x4,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_inv_x4.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_inv_x4]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_buf_x2,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_buf_x2.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_buf_x2]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_buf_x4,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_buf_x4.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_buf_x4]"}
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_stagectl_x1,
     patch: tests/cases/lvs/only_contact_removed-iltri_stagectl_x1.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_stagectl_x1]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_stagectl_x1,
     patch: tests/cases/lvs/inner_node_cut-iltri_stagectl_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut-iltri_stagectl_x1]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_stagectl_x1,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_stagectl_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_stagectl_x1]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_stagectl_x1,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_stagectl_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_stagectl_x1]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_stagectl_x1,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_stagectl_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_stagectl_x1]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_stagectl_x1,
     patch: tests/cases/lef/pin_off_shape-iltri_stagectl_x1.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_stagectl_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_stagectl_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_stagectl_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_stagectl_x1]"}
  - {id: stagectl_pc_ev_swapped, caught_by: function, cell: iltri_stagectl_x1,
     patch: tests/cases/func/stagectl_pc_ev_swapped-iltri_stagectl_x1.yaml,
     test: "tests/test_func.py::test_source_swap_caught[stagectl_pc_ev_swapped-iltri_stagectl_x1]"}

  # iltri_cd_x1, the PD-Hybrid completion detector
  - {id: only_contact_removed, caught_by: lvs, cell: iltri_cd_x1,
     patch: tests/cases/lvs/only_contact_removed-iltri_cd_x1.yaml,
     test: "tests/test_lvs.py::test_damage_caught[only_contact_removed-iltri_cd_x1]"}
  - {id: asymmetric_inputs_swapped, caught_by: lvs, cell: iltri_cd_x1,
     patch: tests/cases/lvs/asymmetric_inputs_swapped-iltri_cd_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[asymmetric_inputs_swapped-iltri_cd_x1]"}
  - {id: inner_node_cut, caught_by: lvs, cell: iltri_cd_x1,
     patch: tests/cases/lvs/inner_node_cut-iltri_cd_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[inner_node_cut-iltri_cd_x1]"}
  - {id: device_w_past_tolerance, caught_by: lvs, alone: true, cell: iltri_cd_x1,
     patch: tests/cases/lvs/device_w_plus_1nm-iltri_cd_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_w_plus_1nm-iltri_cd_x1]"}
  - {id: device_l_past_tolerance, caught_by: lvs, alone: true, cell: iltri_cd_x1,
     patch: tests/cases/lvs/device_l_plus_1nm-iltri_cd_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[device_l_plus_1nm-iltri_cd_x1]"}
  - {id: subckt_ports_swapped, caught_by: lvs, alone: true, cell: iltri_cd_x1,
     patch: tests/cases/lvs/subckt_ports_swapped-iltri_cd_x1.patch,
     test: "tests/test_lvs.py::test_damage_caught[subckt_ports_swapped-iltri_cd_x1]"}
  - {id: lef_pin_off_shape, caught_by: lef, cell: iltri_cd_x1,
     patch: tests/cases/lef/pin_off_shape-iltri_cd_x1.yaml,
     test: "tests/test_lef.py::test_case[pin_off_shape-iltri_cd_x1]"}
  - {id: spacing_below_rule, caught_by: drc, cell: iltri_cd_x1,
     patch: tests/cases/drc/spacing_below_rule_iltri_cd_x1.yaml,
     test: "tests/test_drc.py::test_spacing_fault_caught[spacing_below_rule_iltri_cd_x1]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_cd_x1,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_cd_x1.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_cd_x1]"}
  - {id: cd_single_rail, caught_by: function, cell: iltri_cd_x1,
     patch: tests/cases/func/cd_single_rail-iltri_cd_x1.yaml,
     test: "tests/test_cd.py::test_single_rail_caught_by_function_only[cd_single_rail-iltri_cd_x1]"}
  - {id: liberty_delay_halved, caught_by: liberty_resim, cell: iltri_stagectl_x1,
     patch: tests/cases/liberty/liberty_delay_halved-iltri_stagectl_x1.yaml,
     test: "tests/test_liberty.py::test_resim_catches[typ-liberty_delay_halved-iltri_stagectl_x1]"}

# (fault, built cell) pairs to which a fault of a class (not an explicit list)
# does not apply, with the reason iltri/faults.py finds in the cell's data;
# tests/test_faults.py checks this list against that decision.
not_applicable:
  - {id: only_contact_removed, cell: iltri_tap, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: only_contact_removed, cell: iltri_fill1, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: only_contact_removed, cell: iltri_fill2, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: only_contact_removed, cell: iltri_fill4, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_tap, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_fill1, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_fill2, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_fill4, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_inv_x1, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_inv_x2, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_inv_x4, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_buf_x2, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: asymmetric_inputs_swapped, cell: iltri_buf_x4, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
  - {id: inner_node_cut, cell: iltri_tap, reason: "cells_with_internal_nodes: no devices, no nets"}
  - {id: inner_node_cut, cell: iltri_fill1, reason: "cells_with_internal_nodes: no devices, no nets"}
  - {id: inner_node_cut, cell: iltri_fill2, reason: "cells_with_internal_nodes: no devices, no nets"}
  - {id: inner_node_cut, cell: iltri_fill4, reason: "cells_with_internal_nodes: no devices, no nets"}
  - {id: inner_node_cut, cell: iltri_inv_x1, reason: "cells_with_internal_nodes: every net of its CDL is a port"}
  - {id: inner_node_cut, cell: iltri_inv_x2, reason: "cells_with_internal_nodes: every net of its CDL is a port"}
  - {id: inner_node_cut, cell: iltri_inv_x4, reason: "cells_with_internal_nodes: every net of its CDL is a port"}
  - {id: lef_pin_off_shape, cell: iltri_tap, reason: "cells_with_signal_pins: supply pins only"}
  - {id: lef_pin_off_shape, cell: iltri_fill1, reason: "cells_with_signal_pins: supply pins only"}
  - {id: lef_pin_off_shape, cell: iltri_fill2, reason: "cells_with_signal_pins: supply pins only"}
  - {id: lef_pin_off_shape, cell: iltri_fill4, reason: "cells_with_signal_pins: supply pins only"}
  - {id: liberty_delay_halved, cell: iltri_tap, reason: "cells_with_timing_arcs: no timing arcs (no ARCS)"}
  - {id: liberty_delay_halved, cell: iltri_fill1, reason: "cells_with_timing_arcs: no timing arcs (no ARCS)"}
  - {id: liberty_delay_halved, cell: iltri_fill2, reason: "cells_with_timing_arcs: no timing arcs (no ARCS)"}
  - {id: liberty_delay_halved, cell: iltri_fill4, reason: "cells_with_timing_arcs: no timing arcs (no ARCS)"}
  - {id: device_w_past_tolerance, cell: iltri_tap, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_w_past_tolerance, cell: iltri_fill1, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_w_past_tolerance, cell: iltri_fill2, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_w_past_tolerance, cell: iltri_fill4, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_l_past_tolerance, cell: iltri_tap, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_l_past_tolerance, cell: iltri_fill1, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_l_past_tolerance, cell: iltri_fill2, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: device_l_past_tolerance, cell: iltri_fill4, reason: "every_cell_with_devices: no devices in its CDL"}
  - {id: subckt_ports_swapped, cell: iltri_tap, reason: "cells_with_two_signal_ports: 0 signal ports"}
  - {id: subckt_ports_swapped, cell: iltri_fill1, reason: "cells_with_two_signal_ports: 0 signal ports"}
  - {id: subckt_ports_swapped, cell: iltri_fill2, reason: "cells_with_two_signal_ports: 0 signal ports"}
  - {id: subckt_ports_swapped, cell: iltri_fill4, reason: "cells_with_two_signal_ports: 0 signal ports"}
  - {id: asymmetric_inputs_swapped, cell: iltri_stagectl_x1, reason: "cells_with_stacked_inputs: no two inputs at different heights of a series stack in its CDL"}
