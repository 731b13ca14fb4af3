* Converter case: a capacitor card, which the kit's sg13g2_io CDL never uses

.SUBCKT pad_a pad vss
*.PININFO pad:B vss:B
C0 pad vss 1p
XR0 vss sub! / ptap1 r=20 A=24.01p Perim=19.6u w=4.9u l=4.9u
.ENDS
