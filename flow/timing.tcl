# ------------------------------------------------------------------
# timing.tcl   routed decoder timed at one Liberty file
# ------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design ps_decode
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# ------------------------------------------------------------------
# Paths for the reader
# ------------------------------------------------------------------
report_parasitic_annotation
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}

# ------------------------------------------------------------------
# Slack at each output
# ------------------------------------------------------------------
foreach port [all_outputs] {
  puts [format "endpoint %s setup %s hold %s" [get_full_name $port] \
    [get_property $port slack_max] [get_property $port slack_min]]
}
