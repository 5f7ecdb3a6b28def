# SDC_FILE is no longer set at this step, so the constraints come in under FSM_SDC.
set ::clock_tree_built 1
read_sdc $::env(FSM_SDC)
repair_timing_helper
detailed_placement
