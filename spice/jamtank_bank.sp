* jamtank_bank: 3-bit binary cap_cmim bank with nmos switches

* one lsb branch: mim, switch, mim, with its bias resistors
.subckt jamtank_bank_unit tankp tankn gate bias vss

* 8.04 um, so that seven steps and the varactor span 2.36 to 2.50 GHz at every crossing of transistors
* against passives over supply and temperature, with mismatch
xcp tankp drain cap_cmim w=8.04u l=8.04u
xcn tankn source cap_cmim w=8.04u l=8.04u

* scaled with its caps, so that the on-branch keeps the rc, and the q, of the 24u switch with 6.9 um caps,
* above 40 at the lowest band
xsw drain gate source vss sg13_lv_nmos w=32.64u l=0.13u ng=8 rfmode=1

* rhigh, about 100k from each plate to its bias, where rppd gave 20k in the same room; with the narrower
* pair the bank's loss at band 000 fell from 0.092 to 0.027 mS (doc/phase_noise_budget.rst, fast)
* each drawn as two straight halves in series
xrd_a drain rdm vss rhigh w=0.5u l=19u
xrd_b rdm bias vss rhigh w=0.5u l=19u
xrs_a source rsm vss rhigh w=0.5u l=19u
xrs_b rsm bias vss rhigh w=0.5u l=19u
.ends jamtank_bank_unit

* per-bit bias: vss when on, divider (about vdd/2) when off
.subckt jamtank_bank_bias bit divider bias vss
xup bias bit divider divider sg13_lv_pmos w=0.5u l=0.13u
xdown bias bit vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends jamtank_bank_bias

.subckt jamtank_bank vdd vss bias_en b0 b1 b2 tankp tankn

* off-state divider, cut in power-down
* each drawn as five straight segments in series
xrtop_1 vdd rt1 vss rppd w=0.5u l=23u
xrtop_2 rt1 rt2 vss rppd w=0.5u l=23u
xrtop_3 rt2 rt3 vss rppd w=0.5u l=23u
xrtop_4 rt3 rt4 vss rppd w=0.5u l=23u
xrtop_5 rt4 divider vss rppd w=0.5u l=23u
xrbot_1 divider rb1 vss rppd w=0.5u l=23u
xrbot_2 rb1 rb2 vss rppd w=0.5u l=23u
xrbot_3 rb2 rb3 vss rppd w=0.5u l=23u
xrbot_4 rb3 rb4 vss rppd w=0.5u l=23u
xrbot_5 rb4 foot vss rppd w=0.5u l=23u
xfoot foot bias_en vss vss sg13_lv_nmos w=1u l=0.13u

xbias0 b0 divider bias0 vss jamtank_bank_bias
xbias1 b1 divider bias1 vss jamtank_bank_bias
xbias2 b2 divider bias2 vss jamtank_bank_bias

* lsb
xu0 tankp tankn b0 bias0 vss jamtank_bank_unit

* 2 lsb
xu1a tankp tankn b1 bias1 vss jamtank_bank_unit
xu1b tankp tankn b1 bias1 vss jamtank_bank_unit

* msb, 4 lsb
xu2a tankp tankn b2 bias2 vss jamtank_bank_unit
xu2b tankp tankn b2 bias2 vss jamtank_bank_unit
xu2c tankp tankn b2 bias2 vss jamtank_bank_unit
xu2d tankp tankn b2 bias2 vss jamtank_bank_unit

.ends jamtank_bank
