* the two halves of a common-centroid and an interdigitated pair at equal bias
xcc cda cg 0 cdb cg 0 ccpair_n5
vcda cda 0 1.65
vcdb cdb 0 1.65
vcg cg 0 0.6
xid ida ig 0 idb ig 0 idpair_n18
vida ida 0 0.9
vidb idb 0 0.9
vig ig 0 0.4
.control
op
let cc = 100 * (i(vcda) / i(vcdb) - 1)
let id = 100 * (i(vida) / i(vidb) - 1)
let cca = -1e9 * i(vcda)
let ida = -1e9 * i(vida)
echo "cc_error_pct = $&cc"
echo "id_error_pct = $&id"
echo "cc_current_na = $&cca"
echo "id_current_na = $&ida"
.endc
.end
