.control
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
