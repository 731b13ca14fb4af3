* Converter case: an instance of a subcircuit that the CDL does not define

.SUBCKT pad_a pad vss
*.PININFO pad:B vss:B
XI0 pad vss / missing_block
XR0 vss sub! / ptap1 r=20 A=24.01p Perim=19.6u w=4.9u l=4.9u
.ENDS
