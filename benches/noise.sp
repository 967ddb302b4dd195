lna noise bench: noise figure referred to a 290 K source, worst from 0.2 to 2 GHz, with the DC level, current, headroom and cancellation gain of the run
Vdd vdd 0 {vdd}
Ibias ibias 0 dc 100u
Vsource source 0 dc 0 ac 1
Rsource source block 50
Cblock block in 1
Cpad in 0 50f
Cload out 0 250f
xlna in out ibias vdd 0 lna
* AC current into y for the cancellation gain; off during the noise run, whose only input is the source
Iinject 0 xlna.y dc 0 ac 0

.control
noise v(out) vsource dec 50 200meg 2g 1
setplot noise1
* total and share are output densities in V/sqrt(Hz): share is the source resistor's part.
let total = onoise_spectrum^2
let share = onoise_rsource^2
* The source resistor sits at the circuit's temperature T. Its own share gives T back:
* share = 4 k T Rs |H|^2, with |H| = onoise/inoise the gain from the source's open-circuit voltage.
let gain2 = total/inoise_spectrum^2
let t_kelvin = share/(4*1.380649e-23*50*gain2)
let temp_c = mean(t_kelvin) - 273.15
let f290 = 1 + (total/share - 1)*t_kelvin/290
let nf_db = vecmax(10*log10(f290))
print temp_c nf_db

* CANCELLATION GAIN
* v(y)/v(x) for the current into y alone, with the source resistor still at x
alter @vsource[acmag] = 0
alter @iinject[acmag] = 1
* Three points, because ngspice's lin 2 gives the first frequency alone
ac lin 3 100meg 2g
let cancel = v(xlna.y)/v(in)
let cancel_100m = mag(cancel[0])
let cancel_2g = mag(cancel[2])
print cancel_100m cancel_2g

* OPERATING POINT
op
let idd_ma = -1000*i(vdd)
let out_error_mv = 1000*(v(out)-v(xlna.vref))
print idd_ma out_error_mv
.endc
* signoff puts the project's root in place of $ROOT
.include $ROOT/benches/headroom.ctl

.end
