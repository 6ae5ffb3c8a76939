# X-band phase shifter

# Kit and band
kit              ihp-sg13g2
band             {8e9 12e9}

# Operating corners (V, C)
supply           {1.08 1.20 1.32}
temperature      {-40 27 125}

# Budget and ports (A, ohm per side)
current_budget   8e-3
port_impedance   50

# Kit corner libraries
corner_libraries {mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib}

# Phase resolution
bits             5

# Load of each filter output (F per side): the drawn modulator's input with its banks, which the extraction puts
# about 130 fF above the schematic's 244 fF mean
filter_load      380e-15

# Spiral quality factor, frequency (Hz) and temperature (C) it is stated at
spiral_q         {10 10e9 27}

# Neutralising cmim from each pair gate to the other side's drain, as a multiple of the pair's Cgd at tt, 27 C and
# full code (0 for none): they cancel the Miller conductance that an on pair shows the filter and an off pair does not
neutraliser      1.3
