# Transistor-level view of the routed controller: its cells as a CDL netlist.

read_db $::env(SAR_ODB)
write_cdl -masters $::env(SAR_CDL_MASTERS) $::env(SAR_CDL)
