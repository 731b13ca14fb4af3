* Converter case: an antenna diode with l but no w

.SUBCKT pad_a pad vss
DD0 sub! pad dantenna m=1 l=480n
.ENDS
