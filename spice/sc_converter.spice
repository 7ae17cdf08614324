* sc_converter top level

.subckt sc_converter VIN VSS VOUT VREF PD CLK VLOGIC

* bias and comparators
xbias VIN VSS PD vlp vlc bias

* routes from the bias to the comparators and the power stage, estimated until the top level is drawn
xroute_vlp vlp VSS cparasitic C=50f
xroute_vlc vlc VSS cparasitic C=30f
xcmp_main VIN VSS vlp active VREF VOUT cmp comparator

* ratio check
xladder VIN VSS check tapsel tap ladder
xcmp_check VIN VSS vlp check tap VREF chk comparator

* controller on its own logic supply
xcontroller VLOGIC VSS CLK PD cmp chk phi run check tapsel active disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i controller

* phases and power stage
xnonoverlap VIN VSS phi run cmp p1 p1b p2 p2b nonoverlap
xcore VIN VSS VOUT vlp vlc p1 p1b p2 p2b PD disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i power_core

* output capacitor
* Forty-eight MIM units of 74.5 by 74.5 um (5,550 um2, under the 5,625 um2 that
* rule MIM.g allows a device) make 400 pF, with Metal5 on ground.
xcout1 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout2 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout3 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout4 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout5 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout6 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout7 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout8 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout9 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout10 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout11 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout12 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout13 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout14 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout15 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout16 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout17 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout18 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout19 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout20 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout21 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout22 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout23 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout24 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout25 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout26 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout27 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout28 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout29 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout30 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout31 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout32 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout33 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout34 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout35 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout36 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout37 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout38 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout39 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout40 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout41 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout42 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout43 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout44 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout45 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout46 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout47 VOUT VSS cap_cmim w=74.5u l=74.5u
xcout48 VOUT VSS cap_cmim w=74.5u l=74.5u

.ends sc_converter
