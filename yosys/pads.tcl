# Readers row of make qa: the counter's logic is mapped to sg13g2_stdcell and its ports to pads of the
# written library. Arguments: the written Liberty, the sg13g2_stdcell Liberty, the input pad cell and
# its ports for iopadmap -inpad, the three-state output pad cell and its ports for -toutpad.
yosys -import
lassign $argv written stdcell inpad inpad_ports outpad outpad_ports
set here [file dirname [info script]]

read_liberty -lib $written
read_liberty -lib $stdcell
read_verilog $here/counter.v
hierarchy -top counter
procs

# bufif1 reads as a mux with z, which opt would fold away
tribuf
synth -top counter -flatten -noabc
dfflibmap -liberty $stdcell

# The default script's scorr warns on the purely combinational logic that dfflibmap leaves, so
# abc.script is the default without it
abc -script $here/abc.script -liberty $stdcell
opt_clean

# port bits, counted on a copy whose ports are split into one wire a bit
design -save mapped
splitnets -ports
set inputs [lindex [tee -q -s result.string select -count i:*] 0]
set outputs [lindex [tee -q -s result.string select -count o:*] 0]
log "port bits: $inputs input, $outputs output"
design -load mapped

# pads
iopadmap -bits -inpad $inpad $inpad_ports -toutpad $outpad $outpad_ports counter
opt_clean
check -assert
stat -liberty $written -liberty $stdcell
write_verilog -noattr mapped.v
