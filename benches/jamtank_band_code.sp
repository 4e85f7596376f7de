* jamtank_band_code: band code pins from the deck parameter band

.param band = 3
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4)}
vb0 b0_in 0 {vdd*bit0}
vb1 b1_in 0 {vdd*bit1}
vb2 b2_in 0 {vdd*bit2}
