# Keddun gcd synthesis: `yosys -c flow/gcd/synth.tcl`, run by keddun/rtl.py with
#   KD_RTL (the RTL, read where it lies), KD_TOP, KD_LIB (the Liberty abc and dfflibmap map onto),
#   KD_TIEHI / KD_TIELO ("cell pin" of the tie cells), KD_OUT (directory for the results).
# Writes KD_OUT/TOP_synth.v and .json (bus ports, for the equivalence proof and the simulation)
# and KD_OUT/synth_stat.txt (cell count and area from the Liberty).
yosys -import
set lib $::env(KD_LIB)
set top $::env(KD_TOP)
set out $::env(KD_OUT)
# the library's cells as black boxes: port directions for check and the netlist writers
read_liberty -lib $lib
read_verilog $::env(KD_RTL)
# no FSM recoding: the equivalence proof starts both designs from all-zero registers, and a
# recoded state register would start in a state the RTL does not have
synth -top $top -flatten -nofsm
# every flop onto the library's flip-flop (the hardened dffr: its unused reset is tied off)
dfflibmap -liberty $lib
abc -liberty $lib
# constants from tie cells, never a bare 1'b0/1'b1 on a pin
setundef -zero
hilomap -singleton -hicell {*}$::env(KD_TIEHI) -locell {*}$::env(KD_TIELO)
opt_clean -purge
# an output port that is another port's net or a tie gets its own buffer (one net, one port name)
insbuf -buf {*}$::env(KD_BUF)
opt_clean -purge
check -assert
tee -o [file join $out synth_stat.txt] stat -liberty $lib
write_verilog -noattr -noexpr [file join $out ${top}_synth.v]
write_json [file join $out ${top}_synth.json]
