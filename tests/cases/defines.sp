* parameter set from the command line
.param level=0.25
vsource a 0 {level}
rload a 0 1k

.control
if $?level
  alterparam level = $level
end
reset
op
print v(a)
echo MAJOR END
.endc
.end
