************************************************************************
* Converter case: output pads for the damped variant, one sound and four refused
************************************************************************

.SUBCKT sg13g2_GateLevelUpInv core iovdd ngate pgate vdd vss
*.PININFO core:I iovdd:B ngate:O pgate:O vdd:B vss:B
MN0 ngate core vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP0 ngate core vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
MN1 pgate core vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP1 pgate core vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
.ENDS

.SUBCKT nclamp gate iovss pad
*.PININFO gate:I iovss:B pad:B
MN0 pad gate iovss sub! sg13_hv_nmos m=1 w=66.000u l=600.0n ng=15
XR0 iovss sub! / ptap1 r=11.438 A=24.01p Perim=19.6u w=4.9u l=4.9u
.ENDS

.SUBCKT pclamp gate iovdd pad
*.PININFO gate:I iovdd:B pad:B
MP0 pad gate iovdd iovdd sg13_hv_pmos m=1 w=199.8u l=600.0n ng=30
.ENDS

.SUBCKT railclamp gate iovdd iovss pad
*.PININFO gate:I iovdd:B iovss:B pad:B
MN0 pad gate iovss sub! sg13_hv_nmos m=1 w=66.000u l=600.0n ng=15
MP0 pad gate iovdd iovdd sg13_hv_pmos m=1 w=199.8u l=600.0n ng=30
.ENDS

.SUBCKT pad_good c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
XI0 c2p iovdd net2 net1 vdd vss / sg13g2_GateLevelUpInv
XI1 net1 iovdd pad / pclamp
XI2 net2 iovss pad / nclamp
XR0 iovss sub! / ptap1 r=214.165m A=5.487n Perim=296.3u w=74.075u l=74.075u
.ENDS

.SUBCKT pad_one_leg c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
XI0 c2p iovdd net2 net1 vdd vss / sg13g2_GateLevelUpInv
XI2 net2 iovss pad / nclamp
XR0 iovss sub! / ptap1 r=214.165m A=5.487n Perim=296.3u w=74.075u l=74.075u
.ENDS

.SUBCKT pad_no_drive c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
XI1 c2p iovdd pad / pclamp
XI2 c2p iovss pad / nclamp
.ENDS

.SUBCKT pad_two_drives c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
XI0 c2p iovdd net2 net1 vdd vss / sg13g2_GateLevelUpInv
XI3 c2p iovdd net4 net3 vdd vss / sg13g2_GateLevelUpInv
XI1 net1 iovdd pad / pclamp
XI2 net2 iovss pad / nclamp
.ENDS

.SUBCKT pad_one_gate c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
XI0 c2p iovdd net2 net1 vdd vss / sg13g2_GateLevelUpInv
XI1 net1 iovdd iovss pad / railclamp
.ENDS
