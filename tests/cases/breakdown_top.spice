* a small top level for the breakdown tests
.subckt sc_converter VIN VSS VOUT VREF PD CLK VLOGIC
xbias VIN VSS PD vlp vlc bias
xroute_vlp vlp VSS cparasitic C=50f
xcontroller VLOGIC VSS CLK PD cmp chk phi run
+ en1a en1b controller
xcore VSS VOUT vlp vlc p1 p1b
+ VIN PD power_core
.ends sc_converter
