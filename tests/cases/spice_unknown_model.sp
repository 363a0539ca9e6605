* Instance of a subcircuit that no library defines
vin in 0 1
xbad in 0 montage_no_such_subckt
.op
.end
