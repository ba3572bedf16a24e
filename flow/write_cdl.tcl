read_db $::env(SAR_ODB)
write_cdl -masters $::env(SAR_CDL_MASTERS) $::env(SAR_CDL)
