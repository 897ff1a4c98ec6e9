kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "freq_mid"
figure = "osc.freq_mhz"
min = 30
max = 34
corners = ["typical"]
