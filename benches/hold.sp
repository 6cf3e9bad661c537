* BOTAQ hold droop at the rails
.include ../circuits/botaq.spice

* Supply and references through their source resistance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vvref vref_src 0 {vdd}
Rvref vref_src vref 100
Vvcm vcm_src 0 {vdd/2}
Rvcm vcm_src vcm 100
Vvaq vaq_src 0 {vdd/4}
Rvaq vaq_src vaq 100

* Rail inputs, both polarities
Vhi hi_src 0 {vdd}
Rhip hi_src hip 200
Rlon hi_src lon 200
Vlo lo_src 0 0
Rhin lo_src hin 200
Rlop lo_src lop 200

* Clock, and reset released at a falling edge
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 1.5605u 3.125u)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 4.6875u 0 4.6895u {vdd})
Rrst rst_src rst_n 50

* Two whole converters, one for each polarity
Xhi hip hin vref vcm vaq clk rst_n h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 hdone vdd 0 botaq
Xlo lop lon vref vcm vaq clk rst_n l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 ldone vdd 0 botaq

.control
save v(xhi.topp) v(xhi.topn) v(xlo.topp) v(xlo.topn) v(xhi.smp) v(xlo.smp)
tran 20n 56.25u
let high = v(xhi.topp) - v(xhi.topn)
let low = v(xlo.topp) - v(xlo.topn)
set wr_singlescale
wrdata hold.txt v(xhi.smp) high v(xlo.smp) low
.endc
.end
