Dashu model characterisation: switch-node shunt array, charge over the whole swing

vsupply vhv 0 {vhv}
xarray out 0 dashu_shunt_cap
vramp out 0 pwl(0 0 50n 0 250n {vhv} 300n {vhv})

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 300n 0 0.5n
meas tran charge integ i(vramp) from=50n to=250n
let carray_pf = 1e12*abs(charge)/v(vhv)[0]
echo "carray_pf = $&carray_pf"
.endc
.end
