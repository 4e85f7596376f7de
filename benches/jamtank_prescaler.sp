* jamtank_prescaler: transistor copy of the cml prescaler input pair, bench load

.subckt jamtank_prescaler vdd vss inp inn tail

* ac coupling, since a dc-coupled pair does not fit under 1.08 V after the followers
xccp inp gatep cap_cmim w=8u l=8u
xccn inn gaten cap_cmim w=8u l=8u

* gate bias near vdd - 0.3 V
xrtop vdd gbias vss rppd w=0.5u l=14u
xrbot gbias vss vss rppd w=0.5u l=60u
xrgp gbias gatep vss rppd w=0.5u l=38u
xrgn gbias gaten vss rppd w=0.5u l=38u

* pair and loads
xpp outn gatep tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xpn outp gaten tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xrlp vdd outp vss rppd w=2u l=11.5u
xrln vdd outn vss rppd w=2u l=11.5u
xcop outp vss cparasitic c=15f
xcon outn vss cparasitic c=15f

* own tail, 400 uA from a bench reference
iref vdd tref 40u
xtref tref tref vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xtail tail tref vss vss sg13_lv_nmos w=40u l=0.5u ng=20

.ends jamtank_prescaler
