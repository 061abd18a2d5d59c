* a spurious picoampere sourced into IN, more than the leakage; the uncompensated loop latched on it
Ispurious 0 in 1p
