* thread-pi wiring resistance: {cell} {net}, port to every device terminal joined
{stamp}{resistors}
{joins}
itest 0 {port} dc 1m

.control
op
let resistance = v({port}) / 1m
echo "result dc resistance=$&resistance"
quit
.endc
.end
