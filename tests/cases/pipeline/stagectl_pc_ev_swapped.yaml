# Deliberate test bug (the damage catalogue's stagectl_pc_ev_swapped, Iltri
# specification, section 4.9): the stage controller with its PC and EV outputs
# swapped, as a cell whose schematic and layout both swap the two labels would
# be (LVS passes it). tests/test_pipeline.py applies it to a copy of the
# controller's extracted netlist and the pipeline check must fail on it.
fault: stagectl_pc_ev_swapped
cell: iltri_stagectl_x1
swap_ports: [PC, EV]
