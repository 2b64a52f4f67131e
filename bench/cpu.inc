.control
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
