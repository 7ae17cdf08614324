* Controller under d_cosim with kit input and output cells

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt controller VLOGIC VSS CLK PD CMP CHK PHI RUN CHECK TAPSEL ACTIVE DISCH
+ EN1A EN1B EN1C EN1D EN1E EN1F EN1G EN1H EN1I
+ EN2A EN2B EN2C EN2D EN2E EN2F EN2G EN2H EN2I

* input cells as loads
xload_clk load_clk CLK VLOGIC VSS sg13g2_inv_1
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

* Drive the output cells to 1.2 V, the highest VLOGIC, so that no PMOS is left half on
aoutputs [dphi drun dcheck dtapsel dactive ddisch
+ den1a den1b den1c den1d den1e den1f den1g den1h den1i
+ den2a den2b den2c den2d den2e den2f den2g den2h den2i]
+ [%vd(core_phi VSS) %vd(core_run VSS) %vd(core_check VSS) %vd(core_tapsel VSS)
+ %vd(core_active VSS) %vd(core_disch VSS)
+ %vd(core_en1a VSS) %vd(core_en1b VSS) %vd(core_en1c VSS) %vd(core_en1d VSS) %vd(core_en1e VSS)
+ %vd(core_en1f VSS) %vd(core_en1g VSS) %vd(core_en1h VSS) %vd(core_en1i VSS)
+ %vd(core_en2a VSS) %vd(core_en2b VSS) %vd(core_en2c VSS) %vd(core_en2d VSS) %vd(core_en2e VSS)
+ %vd(core_en2f VSS) %vd(core_en2g VSS) %vd(core_en2h VSS) %vd(core_en2i VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=1n t_fall=1n

* output cells
xphi_a phi_a core_phi VLOGIC VSS sg13g2_inv_1
xphi_b PHI phi_a VLOGIC VSS sg13g2_inv_1
xrun_a run_a core_run VLOGIC VSS sg13g2_inv_1
xrun_b RUN run_a VLOGIC VSS sg13g2_inv_1
xcheck_a check_a core_check VLOGIC VSS sg13g2_inv_1
xcheck_b CHECK check_a VLOGIC VSS sg13g2_inv_1
xtapsel_a tapsel_a core_tapsel VLOGIC VSS sg13g2_inv_1
xtapsel_b TAPSEL tapsel_a VLOGIC VSS sg13g2_inv_1
xactive_a active_a core_active VLOGIC VSS sg13g2_inv_1
xactive_b ACTIVE active_a VLOGIC VSS sg13g2_inv_1
xdisch_a disch_a core_disch VLOGIC VSS sg13g2_inv_1
xdisch_b DISCH disch_a VLOGIC VSS sg13g2_inv_1
xen1a_a en1a_a core_en1a VLOGIC VSS sg13g2_inv_1
xen1a_b EN1A en1a_a VLOGIC VSS sg13g2_inv_1
xen1b_a en1b_a core_en1b VLOGIC VSS sg13g2_inv_1
xen1b_b EN1B en1b_a VLOGIC VSS sg13g2_inv_1
xen1c_a en1c_a core_en1c VLOGIC VSS sg13g2_inv_1
xen1c_b EN1C en1c_a VLOGIC VSS sg13g2_inv_1
xen1d_a en1d_a core_en1d VLOGIC VSS sg13g2_inv_1
xen1d_b EN1D en1d_a VLOGIC VSS sg13g2_inv_1
xen1e_a en1e_a core_en1e VLOGIC VSS sg13g2_inv_1
xen1e_b EN1E en1e_a VLOGIC VSS sg13g2_inv_1
xen1f_a en1f_a core_en1f VLOGIC VSS sg13g2_inv_1
xen1f_b EN1F en1f_a VLOGIC VSS sg13g2_inv_1
xen1g_a en1g_a core_en1g VLOGIC VSS sg13g2_inv_1
xen1g_b EN1G en1g_a VLOGIC VSS sg13g2_inv_1
xen1h_a en1h_a core_en1h VLOGIC VSS sg13g2_inv_1
xen1h_b EN1H en1h_a VLOGIC VSS sg13g2_inv_1
xen1i_a en1i_a core_en1i VLOGIC VSS sg13g2_inv_1
xen1i_b EN1I en1i_a VLOGIC VSS sg13g2_inv_1
xen2a_a en2a_a core_en2a VLOGIC VSS sg13g2_inv_1
xen2a_b EN2A en2a_a VLOGIC VSS sg13g2_inv_1
xen2b_a en2b_a core_en2b VLOGIC VSS sg13g2_inv_1
xen2b_b EN2B en2b_a VLOGIC VSS sg13g2_inv_1
xen2c_a en2c_a core_en2c VLOGIC VSS sg13g2_inv_1
xen2c_b EN2C en2c_a VLOGIC VSS sg13g2_inv_1
xen2d_a en2d_a core_en2d VLOGIC VSS sg13g2_inv_1
xen2d_b EN2D en2d_a VLOGIC VSS sg13g2_inv_1
xen2e_a en2e_a core_en2e VLOGIC VSS sg13g2_inv_1
xen2e_b EN2E en2e_a VLOGIC VSS sg13g2_inv_1
xen2f_a en2f_a core_en2f VLOGIC VSS sg13g2_inv_1
xen2f_b EN2F en2f_a VLOGIC VSS sg13g2_inv_1
xen2g_a en2g_a core_en2g VLOGIC VSS sg13g2_inv_1
xen2g_b EN2G en2g_a VLOGIC VSS sg13g2_inv_1
xen2h_a en2h_a core_en2h VLOGIC VSS sg13g2_inv_1
xen2h_b EN2H en2h_a VLOGIC VSS sg13g2_inv_1
xen2i_a en2i_a core_en2i VLOGIC VSS sg13g2_inv_1
xen2i_b EN2I en2i_a VLOGIC VSS sg13g2_inv_1

.ends controller
