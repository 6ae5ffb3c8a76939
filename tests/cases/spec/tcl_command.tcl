# Tcl command in place of a key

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
set              bits 5

# Load of each filter output until the modulator is sized (F per side)
filter_load      130e-15

# Spiral quality factor, frequency (Hz) and temperature (C) it is stated at
spiral_q         {10 10e9 27}

# Neutralisers, times the pair's Cgd (0 for none)
neutraliser      1.3
