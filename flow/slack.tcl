read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the figures' derate, whatever the constraints set
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts [format "setup = %.4f" [worst_slack -max]]
puts [format "hold = %.4f" [worst_slack -min]]
