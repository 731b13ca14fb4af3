* Converter case: an rppd resistor with l but no w

.SUBCKT pad_a pad vss
RR0 pad vss 5.2K $SUB=sub! $[res_rppd] m=1 l=20u ps=180n b=0
.ENDS
