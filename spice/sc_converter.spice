* sc_converter top level

* output capacitor

* Forty-eight MIM units of 74.5 by 74.5 um (5,550 um2, under the 5,625 um2 that
* rule MIM.g allows a device) make 400 pF, with Metal5 on ground.
.subckt output_capacitor VOUT VSS
xunit1 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit2 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit3 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit4 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit5 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit6 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit7 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit8 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit9 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit10 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit11 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit12 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit13 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit14 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit15 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit16 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit17 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit18 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit19 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit20 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit21 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit22 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit23 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit24 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit25 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit26 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit27 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit28 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit29 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit30 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit31 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit32 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit33 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit34 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit35 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit36 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit37 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit38 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit39 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit40 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit41 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit42 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit43 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit44 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit45 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit46 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit47 VOUT VSS cap_cmim w=74.5u l=74.5u
xunit48 VOUT VSS cap_cmim w=74.5u l=74.5u
.ends output_capacitor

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
xcout VOUT VSS output_capacitor

.ends sc_converter
