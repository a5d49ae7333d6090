# Write the LVS schematic of the routed macro: every placed instance, decap and filler
# cells included (they carry devices in the layout), masters from the kit's stdcell CDL.
# Environment: ODB (routed design), CDL_MASTERS (kit CDL), CDL_OUT.
read_db $::env(ODB)
write_cdl -include_fillers -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
