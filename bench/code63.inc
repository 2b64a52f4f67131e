* CODE 63 FORCED
.control
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
alter et5 gain = 1
.endc
