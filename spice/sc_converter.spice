* sc_converter top level

.subckt sc_converter VIN VSS VOUT VREF PD CLK VLOGIC

* bias and comparators
xbias VIN VSS PD vbp vlp vlc bias
xcmp_main VIN VSS vbp active VREF VOUT cmp comparator

* ratio check
xladder VIN VSS check tapsel tap ladder
xcmp_check VIN VSS vbp check tap VREF chk comparator

* controller on its own logic supply
xcontroller VLOGIC VSS CLK PD cmp chk phi run check tapsel active disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i controller

* phases and power stage
xnonoverlap VIN VSS phi run cmp p1 p1b p2 p2b nonoverlap
xcore VIN VSS VOUT vlp vlc p1 p1b p2 p2b PD disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i power_core

* output capacitor, four 100 pF MIM plates with Metal5 on ground
xcout1 VOUT VSS cap_cmim w=258u l=258u
xcout2 VOUT VSS cap_cmim w=258u l=258u
xcout3 VOUT VSS cap_cmim w=258u l=258u
xcout4 VOUT VSS cap_cmim w=258u l=258u

.ends sc_converter
