Nakvel array bench: group weights and top-plate Cp of one side's cdac_array
* Each group's bottom plate steps 0 -> 1 V in turn, 10 ns apart, and stays
* there while the others are held; the floating top plate moves by
* C_k/C_node at each step (the kit's cap_cmim is linear, so the order of the
* steps does not matter). A last step drives an ideal 1 pF reference into the
* top plate, which gives C_node itself: C_k = dV_k*C_node, and Cp = C_node -
* Cref - sum(C_k) is everything else the top plate sees (the dummies and vss,
* the substrate). With the extracted netlist every unit is its own cap_cmim
* instance, so a mismatch sample draws each unit on its own.
* The steps are written to array_steps.txt in the run folder;
* benches/array_dnl.py reads them and prints the figures.

VSS vss 0 0
* bottom plates: C8 first, CD last (each step has 1 ns edges)
VB8 b8 0 pwl(0 0 10n 0 11n 1)
VB7 b7 0 pwl(0 0 20n 0 21n 1)
VB6 b6 0 pwl(0 0 30n 0 31n 1)
VB5 b5 0 pwl(0 0 40n 0 41n 1)
VB4 b4 0 pwl(0 0 50n 0 51n 1)
VB3 b3 0 pwl(0 0 60n 0 61n 1)
VB2 b2 0 pwl(0 0 70n 0 71n 1)
VB1 b1 0 pwl(0 0 80n 0 81n 1)
VB0 b0 0 pwl(0 0 90n 0 91n 1)
VBD bd 0 pwl(0 0 100n 0 101n 1)
VREFS ref 0 pwl(0 0 110n 0 111n 1)
CREF ref top 1p      $ ideal, no corner or mismatch: the known charge
RTOP top 0 1T        $ the operating point's only DC path: tau 6 s against a 120 ns run

XA top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss cdac_array

.control
save v(top)
tran 0.5n 120n
let tend = time[length(time)-1]
if tend < 119n
  echo "array: the transient stopped at $&tend s"
  quit 1
end
* the top plate just before each step and after the last: all flat there
linearize v(top)
set lin = $curplot
setplot new
let idx = vector(11)
let dv = vector(11)
setscale idx
let k = 0
while k < 11
  let before = floor((k+1)*10n/0.5n - 2 + 0.5)
  let after = floor((k+2)*10n/0.5n - 2 + 0.5)
  let dv[k] = {$lin}.v(top)[after] - {$lin}.v(top)[before]
  let k = k + 1
end
echo "* nakvel array record: steps C8 C7 C6 C5 C4 C3 C2 C1 C0 CD ref vstep 1 cref 1e-12" > array_steps.txt
set appendwrite
set wr_singlescale
wrdata array_steps.txt dv
unset appendwrite
.endc
.end
