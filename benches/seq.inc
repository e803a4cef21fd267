* FERLA sequencer driving the macro's controls
* The deck sets trst (reset released), tpr (exposure request) and treq (frame request).
* make cosim builds the model from rtl/ferla_seq.sv.

* requests from the sensor's timing, at the logic level
Vrst rst_src 0 PWL(0 0 {trst} 0 {trst+1n} {vddd})
Vexpose expose_src 0 PWL(0 0 {tpr} 0 {tpr+1n} {vddd} {tpr+100n} {vddd} {tpr+101n} 0)
Vframe frame_src 0 PWL(0 0 {treq} 0 {treq+1n} {vddd} {treq+100n} {vddd} {treq+101n} 0)
Arequests [clock_src rst_src expose_src frame_src] [d_clk d_rst_n d_expose d_frame] requests
.model requests adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}

* The 50 MHz clock runs in two bursts, from 200 ns before each request until the
* sequencer is idle again, as a sensor that gates its clock between frames would.
* Each clock edge is a breakpoint, so a clock through the whole exposure would cost
* about 30 time points a cycle, and a clock of XSPICE gates, which sets none, left
* the steps long before the sequencer's edges and stopped ngspice there (design
* failure note "Chain stops at the first sequencer edge").
Vclock1 clock_src clock_mid PULSE(0 {vddd} {tpr-200n} 0.5n 0.5n 9.5n 20n 80)
Vclock2 clock_mid 0 PULSE(0 {vddd} {treq-200n} 0.5n 0.5n 9.5n 20n 720)

* sequencer; each vector listed from its highest bit down
Aseq [d_frame d_expose d_rst_n d_clk]
+ [d_busy d_adc d_zra d_ra d_zsa d_sa d_zo d_o11 d_o10 d_o01 d_o00 d_c11 d_c10 d_c01 d_c00
+ d_zr d_r d_zs1 d_zs0 d_s1 d_s0 d_selb d_sel1 d_sel0 d_rstb d_rst1 d_rst0 d_shr d_frz d_en] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ferla_seq_cosim.so"

* outputs at the logic level through 1 kOhm, as from the sensor's logic, with
* 20 fF of wiring on each input
Aoutputs [d_en d_frz d_shr d_rst0 d_rst1 d_rstb d_sel0 d_sel1 d_selb d_s0 d_s1 d_zs0 d_zs1 d_r d_zr
+ d_c00 d_c01 d_c10 d_c11 d_o00 d_o01 d_o10 d_o11 d_zo d_sa d_zsa d_ra d_zra]
+ [en_src frz_src shr_src rst0_src rst1_src rstb_src sel0_src sel1_src selb_src s0_src s1_src zs0_src zs1_src
+ r_src zr_src c00_src c01_src c10_src c11_src o00_src o01_src o10_src o11_src zo_src sa_src zsa_src
+ ra_src zra_src] logic
.model logic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
Ren en_src en 1k
Rfrz frz_src frz 1k
Rshr shr_src shr 1k
Rrst0 rst0_src rst0 1k
Rrst1 rst1_src rst1 1k
Rrstb rstb_src rstb 1k
Rsel0 sel0_src sel0 1k
Rsel1 sel1_src sel1 1k
Rselb selb_src selb 1k
Rs0 s0_src s0 1k
Rs1 s1_src s1 1k
Rzs0 zs0_src zs0 1k
Rzs1 zs1_src zs1 1k
Rr r_src r 1k
Rzr zr_src zr 1k
Rc00 c00_src c00 1k
Rc01 c01_src c01 1k
Rc10 c10_src c10 1k
Rc11 c11_src c11 1k
Ro00 o00_src o00 1k
Ro01 o01_src o01 1k
Ro10 o10_src o10 1k
Ro11 o11_src o11 1k
Rzo zo_src zo 1k
Rsa sa_src sa 1k
Rzsa zsa_src zsa 1k
Rra ra_src ra 1k
Rzra zra_src zra 1k
Cen en 0 20f
Cfrz frz 0 20f
Cshr shr 0 20f
Crst0 rst0 0 20f
Crst1 rst1 0 20f
Crstb rstb 0 20f
Csel0 sel0 0 20f
Csel1 sel1 0 20f
Cselb selb 0 20f
Cs0 s0 0 20f
Cs1 s1 0 20f
Czs0 zs0 0 20f
Czs1 zs1 0 20f
Cr r 0 20f
Czr zr 0 20f
Cc00 c00 0 20f
Cc01 c01 0 20f
Cc10 c10 0 20f
Cc11 c11 0 20f
Co00 o00 0 20f
Co01 o01 0 20f
Co10 o10 0 20f
Co11 o11 0 20f
Czo zo 0 20f
Csa sa 0 20f
Czsa zsa 0 20f
Cra ra 0 20f
Czra zra 0 20f

* ADC sampling switch, driven at the ADC's own supply
Ainvert d_adc d_adcb invert
.model invert d_inverter rise_delay=1p fall_delay=1p
Aadc [d_adc d_adcb] [adc_src adcb_src] switch
.model switch dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Radc adc_src adc 1k
Radcb adcb_src adcb 1k
