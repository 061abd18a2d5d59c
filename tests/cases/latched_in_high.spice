* a spurious current sourced into IN, twice the reset tail, which the compensated loop cannot sink
Ispurious 0 in 20p
