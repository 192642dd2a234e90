* ELDRA switch on-resistance over the signal range

* GATES
* The same devices as the input, flip (also zero short and output reset) and reference
* switches of mdac_network, each with 1 mV across it
VDD vdd 0 {vdd}
VA a 0 0.6
VOFF a b 0.001
VMI a ai 0
XIN ai vdd b 0 sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XIP ai 0 b vdd sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
VMF a af 0
XFN af vdd b 0 sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XFP af 0 b vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

.control
set num_threads=1
let worst_input = 0
let worst_flip = 0
foreach v 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85
  alter VA dc=$v
  op
  let r_input = 0.001/i(VMI)
  let r_flip = 0.001/i(VMF)
  echo "sweep v=$v input_ohm=$&r_input flip_ohm=$&r_flip"
  if r_input > worst_input
    let worst_input = r_input
  end
  if r_flip > worst_flip
    let worst_flip = r_flip
  end
end
echo "input_ron_ohm = $&worst_input"
echo "flip_ron_ohm = $&worst_flip"
.endc
.end
