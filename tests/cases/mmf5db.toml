# Gaussian multimode-fibre channel, solved to 5.00 dB of ISI at the model's input port
shape = "gaussian"
isi_db = 5.0
edge_ps = 20
