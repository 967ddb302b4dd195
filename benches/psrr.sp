lna psrr bench: gain from in over gain from vdd to out, at 10 MHz and 500 MHz
Vdd vsupply 0 {vdd}
Vripple vdd vsupply dc 0 ac 0
Ibias ibias 0 dc 100u
Vsource source 0 dc 0 ac 1
Rsource source block 50
Cblock block in 1
Cpad in 0 50f
Cload out 0 250f
xlna in out ibias vdd 0 lna

.control
* First the signal: gain from in to out, with the ripple source off.
* 50 points from 10 to 500 MHz in steps of 10 MHz: the first is 10 MHz and the last 500 MHz.
ac lin 50 10meg 500meg
let signal = v(out)/v(in)
let signal_10m = signal[0]
let signal_500m = signal[49]
* Then the supply: the same sweep with only the ripple source in series with vdd.
alter vsource acmag = 0
alter vripple acmag = 1
ac lin 50 10meg 500meg
let supply = v(out)/(v(vdd)-v(vsupply))
let psrr_10m_db = db(ac1.signal_10m) - db(supply[0])
let psrr_500m_db = db(ac1.signal_500m) - db(supply[49])
let f_first_mhz = real(frequency[0])/1e6
let f_last_mhz = real(frequency[49])/1e6
print f_first_mhz f_last_mhz
print psrr_10m_db psrr_500m_db
.endc

.end
