Comparator input-referred noise while integrating

* The input pair's drains are held at VDD - 0.3 V and the latch outputs at VDD by 1 MH
* inductors, which set the bias of the integration phase and are open above a few Hz. The
* comparators are clocked, and the input source has no resistor, so only the pair makes noise.

* supply
vsupply vdd 0 {vdd}

* conversion common mode of the top plates, with the input on TOPP
vcm cm 0 {0.625*vdd + (vref/2 - vdd/2)*0.7}
vinp topp cm dc 0 ac 1
vinn topn cm 0

* comparator clock held high
vclock clkc 0 {vdd}

* array loads and the comparator, in the order of benches/offset.sp, so that with mismatch they
* draw the same samples there and here
vbottom bottom 0 {vref/2}
xcdacp topp bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xcdacn topn bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xdut vdd 0 clkc topp topn da db cmp_pair

* integration-phase bias
vdrain drain 0 {vdd-0.3}
lhold_dipa xdut.dipa drain 1e6
lhold_dina xdut.dina drain 1e6
lhold_dipb xdut.dipb drain 1e6
lhold_dinb xdut.dinb drain 1e6
lhold_outpa xdut.outpa vdd 1e6
lhold_outna xdut.outna vdd 1e6
lhold_outpb xdut.outpb vdd 1e6
lhold_outnb xdut.outnb vdd 1e6

* KLU breaks .noise, so this deck returns to the default solver.
.option sparse

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(xdut.dipa) v(xdut.outpa) v(xdut.dipb)
noise v(xdut.dipa, xdut.dina) vinp dec 20 1k 100g
setplot noise1
wrdata noise_a.dat inoise_spectrum
noise v(xdut.dipb, xdut.dinb) vinp dec 20 1k 100g
setplot noise3
wrdata noise_b.dat inoise_spectrum
echo "noise: spectra written"
.endc
.end
