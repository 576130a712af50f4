Nakvel model bench, one array unit: the kit's cap_cmim at the corner
* The unit's W and L are set by model/bench.py from the extracted array.
.param uw=2.5u ul=2.5u
VU a 0 DC 0 AC 1
XU a 0 cap_cmim w={uw} l={ul}
.control
ac lin 1 1meg 1meg
let c = abs(imag(i(vu)))/(2*pi*1meg)
let cff = real(c)*1e15
echo "unit_ff = $&cff"
.endc
.end
