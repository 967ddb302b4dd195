lna ac bench: input reflection and voltage gain from 0.1 to 2 GHz
Vdd vdd 0 {vdd}
Ibias ibias 0 dc 100u
Vsource source 0 dc 0 ac 1
Rsource source block 50
Cblock block in 1
Cpad in 0 50f
Cload out 0 250f
xlna in out ibias vdd 0 lna

.control
ac dec 50 100meg 2g
* The source is 1 V open-circuit behind 50 ohm and the block is a short at these frequencies, so
* v(in) = (1 + S11)/2 and S11 = 2 v(in) - 1.
let s11 = 2*v(in)/v(source) - 1
let s11_db = vecmax(db(s11))
let gain_db = vecmin(db(v(out)/v(in)))
print s11_db gain_db
.endc

.end
