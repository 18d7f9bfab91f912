# Antenna check of the final sequencer database

read_db $::env(FLOW_RESULTS)/6_final.odb
check_antennas -verbose
