# Sequencer power at one Liberty corner

# Load the corner alone, then the constraints and the extracted wiring
read_liberty $::env(BOTAQ_LIBERTY)
read_db $::env(BOTAQ_ODB)
read_sdc $::env(BOTAQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(BOTAQ_SPEF)

# Annotate every pin from the gate-level simulation
read_vcd -scope $::env(BOTAQ_SCOPE) $::env(BOTAQ_VCD)
report_activity_annotation -report_unannotated

# Report the power for the flow script
puts "power: begin"
report_power -digits 4
puts "power: end"
