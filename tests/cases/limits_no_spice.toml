# Limits with a corner and no [spice] options.
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/atpex7t__tt_025C_1v80.lib"]
