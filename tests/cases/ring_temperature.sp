* resistor whose drop follows the temperature of the header beside it
.include header.spice
isource 0 a 1m
rload a 0 1k tc1=0.004

.control
op
print v(a)
echo MAJOR END
.endc
.end
