# Second specification: narrower band, its own corners, budget, ports and load

# Kit and band
kit              ihp-sg13g2
band             {9e9 11e9}

# Operating corners (V, C)
supply           {1.14 1.20 1.26}
temperature      {-20 27 85}

# Budget and ports (A, ohm per side)
current_budget   6e-3
port_impedance   60

# Kit corner libraries
corner_libraries {mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib}

# Phase resolution
bits             5

# Load of each filter output until the modulator is sized (F per side)
filter_load      100e-15

# Spiral quality factor, frequency (Hz) and temperature (C) it is stated at
spiral_q         {10 10e9 27}

# Neutralisers, times the pair's Cgd (0 for none)
neutraliser      1.3
