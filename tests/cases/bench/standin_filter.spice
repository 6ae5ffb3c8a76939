* Stand-in quadrature filter for bench tests
* Ideal controlled sources: a test case only, never a signed-off cell.
.subckt quad_filter inp inn ip qp in qn bias_i bias_q vss

* 200 ohm differential input, biased from the I centre tap
Rinp inp bias_i 100
Rinn inn bias_i 100

* I copies the differential input about its centre tap
Eip ip bias_i inp inn 0.5
Ein in bias_i inn inp 0.5

* Q is the input's derivative times 1/(2 pi 10 GHz), so it leads I by 90 deg and equals it at 10 GHz
Eslope slope vss inp inn 1
Vsense slope slopecap 0
Cslope slopecap vss 1p
Hqp qp bias_q Vsense 7.957747155
Hqn qn bias_q Vsense -7.957747155
.ends quad_filter
