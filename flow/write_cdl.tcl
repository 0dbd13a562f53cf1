# Routed controller to CDL
read_db $::env(CDL_ODB)
write_cdl -masters $::env(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl $::env(CDL_OUT)
