lna noise bench: noise figure referred to a 290 K source, worst from 0.2 to 2 GHz
Vdd vdd 0 {vdd}
Ibias ibias 0 dc 100u
Vsource source 0 dc 0 ac 1
Rsource source block 50
Cblock block in 1
Cpad in 0 50f
Cload out 0 250f
xlna in out ibias vdd 0 lna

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
.endc

.end
