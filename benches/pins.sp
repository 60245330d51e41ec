* Mimbiq bench supply and pins

* supply and reference
Vdd vdd 0 pwl(0 {vdd*vdd_start} 5u {vdd})
Viref_src iref_src 0 10.7
Riref iref_src iref 1meg

* logic pins through 100 Ohm
Vtrim3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 t0 0 {vdd*(code - 2*floor(code/2))}
Vtest ten 0 pwl(0 0 {test_at} 0 {test_at + 1n} {vdd})
Rt3 t3 trim3 100
Rt2 t2 trim2 100
Rt1 t1 trim1 100
Rt0 t0 trim0 100
Rten ten test_en 100
