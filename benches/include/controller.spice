* Controller under d_cosim with kit input and output cells

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt controller VLOGIC VSS CLK PD CMP CHK PHI RUN CHECK TAPSEL ACTIVE DISCH
+ EN1A EN1B EN1C EN1D EN1E EN1F EN1G EN1H EN1I
+ EN2A EN2B EN2C EN2D EN2E EN2F EN2G EN2H EN2I

* Input cells as loads. CLK carries its cell's pin capacitance instead, from the kit's
* typical Liberty (sg13g2_inv_1, pin A, 2.87 fF): the cell's own output, loaded by nothing,
* switched in picoseconds at every clock edge and took about two fifths of a whole-circuit
* run's CPU time (doc/notes/integration.rst). PD, CMP and CHK keep the transistor cell.
cload_clk CLK VSS 2.87f
xload_pd load_pd PD VLOGIC VSS sg13g2_inv_1
xload_cmp load_cmp CMP VLOGIC VSS sg13g2_inv_1
xload_chk load_chk CHK VLOGIC VSS sg13g2_inv_1

* Read the inputs at 0.45 V, the middle of the lowest VLOGIC, so that one threshold serves 0.9 to 1.2 V
ainputs [%vd(CLK VSS) %vd(PD VSS) %vd(CMP VSS) %vd(CHK VSS)]
+ [dclk dpd dcmp dchk] input_bridge
.model input_bridge adc_bridge in_low=0.4 in_high=0.5 rise_delay=0.1n fall_delay=0.1n

* logic, input and output vectors most significant bit first
alogic [dclk dpd dcmp dchk]
+ [dphi drun dcheck dtapsel dactive ddisch
+ den1a den1b den1c den1d den1e den1f den1g den1h den1i
+ den2a den2b den2c den2d den2e den2f den2g den2h den2i] logic
.model logic d_cosim simulation="$ROOT/build/controller/controller.so" delay=1n

* Drive each output cell with the complement of its bit, at 0 or 1.2 V, the highest VLOGIC,
* so that no PMOS is left half on; one kit inverter per output then gives the bit at VLOGIC
aoutputs [dphi drun dcheck dtapsel dactive ddisch
+ den1a den1b den1c den1d den1e den1f den1g den1h den1i
+ den2a den2b den2c den2d den2e den2f den2g den2h den2i]
+ [%vd(core_phi_b VSS) %vd(core_run_b VSS) %vd(core_check_b VSS) %vd(core_tapsel_b VSS)
+ %vd(core_active_b VSS) %vd(core_disch_b VSS)
+ %vd(core_en1a_b VSS) %vd(core_en1b_b VSS) %vd(core_en1c_b VSS) %vd(core_en1d_b VSS) %vd(core_en1e_b VSS)
+ %vd(core_en1f_b VSS) %vd(core_en1g_b VSS) %vd(core_en1h_b VSS) %vd(core_en1i_b VSS)
+ %vd(core_en2a_b VSS) %vd(core_en2b_b VSS) %vd(core_en2c_b VSS) %vd(core_en2d_b VSS) %vd(core_en2e_b VSS)
+ %vd(core_en2f_b VSS) %vd(core_en2g_b VSS) %vd(core_en2h_b VSS) %vd(core_en2i_b VSS)] output_bridge
.model output_bridge dac_bridge out_low=1.2 out_high=0 out_undef=0.6 input_load=1f t_rise=1n t_fall=1n

* output cells
xphi PHI core_phi_b VLOGIC VSS sg13g2_inv_1
xrun RUN core_run_b VLOGIC VSS sg13g2_inv_1
xcheck CHECK core_check_b VLOGIC VSS sg13g2_inv_1
xtapsel TAPSEL core_tapsel_b VLOGIC VSS sg13g2_inv_1
xactive ACTIVE core_active_b VLOGIC VSS sg13g2_inv_1
xdisch DISCH core_disch_b VLOGIC VSS sg13g2_inv_1
xen1a EN1A core_en1a_b VLOGIC VSS sg13g2_inv_1
xen1b EN1B core_en1b_b VLOGIC VSS sg13g2_inv_1
xen1c EN1C core_en1c_b VLOGIC VSS sg13g2_inv_1
xen1d EN1D core_en1d_b VLOGIC VSS sg13g2_inv_1
xen1e EN1E core_en1e_b VLOGIC VSS sg13g2_inv_1
xen1f EN1F core_en1f_b VLOGIC VSS sg13g2_inv_1
xen1g EN1G core_en1g_b VLOGIC VSS sg13g2_inv_1
xen1h EN1H core_en1h_b VLOGIC VSS sg13g2_inv_1
xen1i EN1I core_en1i_b VLOGIC VSS sg13g2_inv_1
xen2a EN2A core_en2a_b VLOGIC VSS sg13g2_inv_1
xen2b EN2B core_en2b_b VLOGIC VSS sg13g2_inv_1
xen2c EN2C core_en2c_b VLOGIC VSS sg13g2_inv_1
xen2d EN2D core_en2d_b VLOGIC VSS sg13g2_inv_1
xen2e EN2E core_en2e_b VLOGIC VSS sg13g2_inv_1
xen2f EN2F core_en2f_b VLOGIC VSS sg13g2_inv_1
xen2g EN2G core_en2g_b VLOGIC VSS sg13g2_inv_1
xen2h EN2H core_en2h_b VLOGIC VSS sg13g2_inv_1
xen2i EN2I core_en2i_b VLOGIC VSS sg13g2_inv_1

.ends controller
