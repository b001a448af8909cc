* Enables held high
Vbias_en bias_en_src 0 {vddd}
Vtap_en tap_en_src 0 {vddd}
