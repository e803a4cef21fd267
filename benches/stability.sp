FERLA stability: loop gain of the output amplifier and of the six transconductor loops
.include ../cells/ferla_column.spice
.include core.inc

* X at 2% (a dim read), X0 at 30%, the reference cell at full scale.
* Each loop gets a voltage run and a current run at its break, combined by
* Middlebrook's double injection, T = (Tv*Ti - 1)/(Tv + Ti + 2).
.param xh=0.02 x0h=0.3

.control
set wr_singlescale
echo "gmloops 6"

* output amplifier, broken between its output and OUT
alter vbo acmag = 1
ac dec 40 1 1g
let tv = -v(outb)/v(out)
set vplot = $curplot
alter vbo acmag = 0
alter ibo acmag = 1
ac dec 40 1 1g
alter ibo acmag = 0
let tv = {$vplot}.tv
let ix = -i(vbo)
let ti = (1 - ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata buffer.txt real(loop) imag(loop)

* transconductor loops, broken between each string end and its amplifier input
foreach end hx lx h0 l0 hr lr
  alter vb$end acmag = 1
  ac dec 40 1 1g
  let tv = -v(r$end)/v(f$end)
  set vplot = $curplot
  alter vb$end acmag = 0
  alter ib$end acmag = 1
  ac dec 40 1 1g
  alter ib$end acmag = 0
  let tv = {$vplot}.tv
  let ix = -i(vb$end)
  let ti = (1 - ix)/ix
  let loop = (tv*ti - 1)/(tv + ti + 2)
  wrdata gm_{$end}.txt real(loop) imag(loop)
end
.endc
.end
