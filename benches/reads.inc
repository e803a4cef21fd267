* Column-driven reads through pixel 00's hold

* The mean is sampled once, from tx0, and held for the run. Each read slot of
* length tslot, from tread, samples the signal on the X column, then its reset
* level, closes the crowbar at tread+470n and leaves tslot-600n for settling.
* The ADC switch (adc, at vdd level) closes at tread+tadc for wadc, 470n and 1u by default.

* unused controls, held low
Vfrz frz 0 0
Vshr shr 0 0
Vrst0 rst0 0 0
Vrst1 rst1 0 0
Vrstb rstb 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vselb selb 0 0
Vs1 s1 0 0
Vzs1 zs1 0 0
Vc01 c01 0 0
Vc10 c10 0 0
Vc11 c11 0 0
Vo01 o01 0 0
Vo10 o10 0 0
Vo11 o11 0 0

* mean hold
Vsa sa_src 0 PWL(0 0 {tx0} 0 {tx0+1n} {vddd} {tx0+290n} {vddd} {tx0+291n} 0)
Rsa sa_src sa 1k
Vzsa zsa_src 0 PWL(0 0 {tx0} 0 {tx0+1n} {vddd} {tx0+250n} {vddd} {tx0+251n} 0)
Rzsa zsa_src zsa 1k
Vzoa zoa_src 0 PWL(0 0 {tx0+320n} 0 {tx0+321n} {vddd} {tx0+650n} {vddd} {tx0+651n} 0)
Rzoa zoa_src zoa 1k
Vra ra_src 0 PWL(0 0 {tx0+350n} 0 {tx0+351n} {vddd} {tx0+690n} {vddd} {tx0+691n} 0)
Rra ra_src ra 1k
Voa oa_src 0 PWL(0 0 {tx0+320n} 0 {tx0+321n} {vddd})
Roa oa_src oa 1k
Vca ca_src 0 PWL(0 0 {tx0+730n} 0 {tx0+731n} {vddd})
Rca ca_src ca 1k

* read slots
Vs0 s0_src 0 PULSE(0 {vddd} {tread} 1n 1n 180n {tslot})
Rs0 s0_src s0 1k
Vzs0 zs0_src 0 PULSE(0 {vddd} {tread} 1n 1n 140n {tslot})
Rzs0 zs0_src zs0 1k
Vzo zo_src 0 PULSE(0 {vddd} {tread+200n} 1n 1n 200n {tslot})
Rzo zo_src zo 1k
Vo00 o00_src 0 PULSE(0 {vddd} {tread+200n} 1n 1n {tslot-500n} {tslot})
Ro00 o00_src o00 1k
Vr r_src 0 PULSE(0 {vddd} {tread+220n} 1n 1n 220n {tslot})
Rr r_src r 1k
Vc00 c00_src 0 PULSE(0 {vddd} {tread+470n} 1n 1n {tslot-770n} {tslot})
Rc00 c00_src c00 1k
Vadc adc_src 0 PULSE(0 {vdd} {tread+tadc} 1n 1n {wadc} {tslot})
Radc adc_src adc 1k
Vadcb adcb_src 0 PULSE({vdd} 0 {tread+tadc} 1n 1n {wadc} {tslot})
Radcb adcb_src adcb 1k
