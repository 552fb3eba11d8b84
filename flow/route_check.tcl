# The detailed router's own checker and the antenna check, run again on the finished
# database rather than read from the router's log.
read_db $::env(FLOW_ODB)
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
check_antennas
