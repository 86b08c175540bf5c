# Parasitics of the routed sequencer
read_db $::env(SEQUENCER_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX_RULES)
write_spef $::env(SEQUENCER_SPEF)
