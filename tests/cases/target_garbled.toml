# target_garbled: a section header left open
name = "osc32m"
kit = "ihp-sg13g2"

[frequency
target_mhz = 32.0
