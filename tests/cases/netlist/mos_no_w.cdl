* Converter case: a MOS card with l but no w

.SUBCKT pad_a pad vss
*.PININFO pad:B vss:B
MN0 pad vss vss sub! sg13_hv_nmos m=1 l=450.00n ng=1
.ENDS
