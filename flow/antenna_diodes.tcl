# ANTENNA DIODES
# The detailed routes can run longer on met3 than the global routes that this
# check sees, so a diode goes in wherever a net comes within half of the ratio.
repair_antennas -diode_only -ratio_margin 50 -iterations 3
