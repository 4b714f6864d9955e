Divider for the deck transform test
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
let vb = v(b)
echo "vb_v = $&vb"
.endc
.end
