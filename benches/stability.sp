FERLA stability: loop gain of the output amplifier, the transconductor loops and the auxiliary loops
.include ../cells/ferla_column.spice
.include core.inc
.include held.inc

* bias, with the VTOP regulator broken between VTOP and the error amplifier input
Xbias vbn vbp vtop fvt en_h en_l vdd vss ferla_bias
Vbvt fvt vtop dc 0 ac 0
Ibvt 0 vtop dc 0 ac 0

* Each loop with a break gets a voltage run and a current run there, combined
* by Middlebrook's double injection, T = (Tv*Ti - 1)/(Tv + Ti + 2).
* The reference cell stays at full scale. With the ADC switch closed onto its
* 2 pF, the cases step X through 0, 2% and full scale at X0 = 30%, X0 through
* 0, 2% and full scale at X = 30%, and take X = X0 = 0, the clamped state
* between reads, where the quad draws least from VTOP. With the switch open,
* OUT carries only its own devices, and only the buffer's loop is run at the
* first three. Each case line gives the transconductor loops and the auxiliary
* loops that it writes.

.control
set wr_singlescale
compose closed values 1 1 1 1 1 1 1 0 0 0
compose xs values 0 0.02 1 0.3 0.3 0.3 0 0 0.02 1
compose x0s values 0.3 0.3 0.3 0 0.02 1 0 0.3 0.3 0.3
let count = length(xs)
echo "cases $&count"

let index = 0
while index < length(xs)

    * set the case
    let switch = closed[index]
    let x = xs[index]
    let x0 = x0s[index]
    alterparam adc_closed = $&switch
    alterparam xh = $&x
    alterparam x0h = $&x0
    reset
    if switch = 1
      set state = closed
    else
      set state = open
    end
    let percent = 100*x
    let percent0 = 100*x0
    set case = {$state}_x{$&percent}_m{$&percent0}
    let loops = 6*switch
    let aux = 4*switch
    echo "case $case $&loops $&aux"

    * output amplifier, broken between its output and OUT
    alter vbo acmag = 1
    ac dec 20 1 1g
    let tv = -v(outb)/v(out)
    set vplot = $curplot
    alter vbo acmag = 0
    alter ibo acmag = 1
    ac dec 20 1 1g
    alter ibo acmag = 0
    let tv = {$vplot}.tv
    let ix = -i(vbo)
    let ti = (1 - ix)/ix
    let loop = (tv*ti - 1)/(tv + ti + 2)
    wrdata buffer_{$case}.txt real(loop) imag(loop)

    * Transconductor loops, broken between each string end and its amplifier input.
    * The ADC switch is outside them, so they are run with it closed only.
    if switch = 1
      foreach end hx lx h0 l0 hr lr
        alter vb$end acmag = 1
        ac dec 20 1 1g
        let tv = -v(r$end)/v(f$end)
        set vplot = $curplot
        alter vb$end acmag = 0
        alter ib$end acmag = 1
        ac dec 20 1 1g
        alter ib$end acmag = 0
        let tv = {$vplot}.tv
        let ix = -i(vb$end)
        let ti = (1 - ix)/ix
        let loop = (tv*ti - 1)/(tv + ti + 2)
        wrdata gm_{$end}_{$case}.txt real(loop) imag(loop)
      end

      * VTOP regulator, broken between VTOP (the pass device and the quad's
      * diodes) and the error amplifier's gate
      alter vbvt acmag = 1
      ac dec 20 1 1g
      let tv = -v(vtop)/v(fvt)
      set vplot = $curplot
      alter vbvt acmag = 0
      alter ibvt acmag = 1
      ac dec 20 1 1g
      alter ibvt acmag = 0
      let tv = {$vplot}.tv
      let ix = -i(vbvt)
      let ti = (1 - ix)/ix
      let loop = (tv*ti - 1)/(tv + ti + 2)
      wrdata aux_vtop_{$case}.txt real(loop) imag(loop)

      * Midpoint followers, from VCM to each midpoint. The follower's feedback
      * (the gate of its diode-connected input, on the midpoint net) lies
      * wholly inside the drawn core, which has no pin to break it at. Its
      * output current follows VCM minus the midpoint, so the closed-loop gain
      * H gives T = H/(1 - H) within the pair's common-mode rejection. A break
      * at that gate in a copy of the extracted netlist gave the same |T|
      * within 7% up to 10 MHz at tt. |T| stays under 0.26 at every corner,
      * so these loops have no unity crossing and are judged by their peak.
      alter vcm acmag = 1
      ac dec 20 1 1g
      alter vcm acmag = 0
      foreach cell x x0 r
        let gain = v(xcore.mid_$cell)/v(vcm)
        let loop = gain/(1 - gain)
        wrdata aux_mid{$cell}_{$case}.txt real(loop) imag(loop)
      end
    end

    destroy all
    let index = index + 1
end
.endc
.end
