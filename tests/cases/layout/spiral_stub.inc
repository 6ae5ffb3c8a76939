* Stand-in spiral model for the layout test: two coupled halves and the end and tap capacitance
.subckt inductor3 a c b sub w=6u s=2.1u d=70u nr_r=2 cpar=1
L1 a c 0.5n
L2 c b 0.5n
C1 a sub {15.2f*cpar}
C2 b sub {15.2f*cpar}
C3 c sub {30.4f*cpar}
.ends inductor3
