* Converter case: one node fewer than the block has ports

.SUBCKT buffer a b
*.PININFO a:B b:B
MN0 a b b sub! sg13_lv_nmos m=1 w=1u l=130.00n ng=1
.ENDS

.SUBCKT pad_a pad vss
*.PININFO pad:B vss:B
XI0 pad / buffer
.ENDS
