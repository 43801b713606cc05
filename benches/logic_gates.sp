logic gates through every input state, with their leakage

.param settle = 40n   $ the slowest output (NOR2 drive 1 rising at slow_cold) settles in 7 ns extracted
.param edge = 0.1n
.param load = 5f
.csparam settle = {settle}

* INPUTS
* A and B start at 11 and step through 00, 01, 11 and 10, one state each settle time.
vdd vdd 0 {vdd}
va_level a_level 0 pwl(0 1 {settle} 1 {settle+edge} 0 {3*settle} 0 {3*settle+edge} 1)
vb_level b_level 0 pwl(0 1 {settle} 1 {settle+edge} 0 {2*settle} 0 {2*settle+edge} 1 {4*settle} 1 {4*settle+edge} 0)
ba a 0 v = v(vdd)*v(a_level)
bb b 0 v = v(vdd)*v(b_level)

* INVERTERS
vsupply_inv_1 supply_inv_1 0 {vdd}
xinv_1 a y_inv_1 supply_inv_1 0 logic_inv_1
cload_inv_1 y_inv_1 0 {load}

vsupply_inv_2 supply_inv_2 0 {vdd}
xinv_2 a y_inv_2 supply_inv_2 0 logic_inv_2
cload_inv_2 y_inv_2 0 {load}

vsupply_inv_4 supply_inv_4 0 {vdd}
xinv_4 a y_inv_4 supply_inv_4 0 logic_inv_4
cload_inv_4 y_inv_4 0 {load}

vsupply_inv_4_driver supply_inv_4_driver 0 {vdd}
xinv_4_driver a y_inv_4_driver supply_inv_4_driver 0 logic_inv_4_driver
cload_inv_4_driver y_inv_4_driver 0 {load}

* TWO-INPUT GATES
vsupply_nand2_1 supply_nand2_1 0 {vdd}
xnand2_1 a b y_nand2_1 supply_nand2_1 0 logic_nand2_1
cload_nand2_1 y_nand2_1 0 {load}

vsupply_nand2_2 supply_nand2_2 0 {vdd}
xnand2_2 a b y_nand2_2 supply_nand2_2 0 logic_nand2_2
cload_nand2_2 y_nand2_2 0 {load}

vsupply_nor2_1 supply_nor2_1 0 {vdd}
xnor2_1 a b y_nor2_1 supply_nor2_1 0 logic_nor2_1
cload_nor2_1 y_nor2_1 0 {load}

vsupply_nor2_2 supply_nor2_2 0 {vdd}
xnor2_2 a b y_nor2_2 supply_nor2_2 0 logic_nor2_2
cload_nor2_2 y_nor2_2 0 {load}

.control
set num_threads=1

* LOOP VECTORS
* Vectors made before the first analysis stay in the constant plot, so every loop can reach them.
let input_a = 0
let input_b = 0
let state = 1
let points = 100
let step = settle/points
let stop = 5*settle

* SUPPLY
op
let supply = v(vdd)
echo vdd $&supply > gates.txt

* LEAKAGE AT EVERY INPUT STATE
while input_a <= 1
  let input_b = 0
  while input_b <= 1
    alter va_level dc = $&input_a
    alter vb_level dc = $&input_b
    op
    foreach gate nand2_1 nand2_2 nor2_1 nor2_2
      let leakage = -i(vsupply_$gate)
      echo leakage logic_$gate $&input_a $&input_b $&leakage >> gates.txt
    end
    if input_b = 0
      foreach gate inv_1 inv_2 inv_4 inv_4_driver
        let leakage = -i(vsupply_$gate)
        echo leakage logic_$gate $&input_a $&leakage >> gates.txt
      end
    end
    let input_b = input_b + 1
  end
  let input_a = input_a + 1
end

* OUTPUTS AT THE END OF EVERY STATE
* The inputs are read mid-state, away from the edges. An inverter is sampled only where A has
* just changed, so that each of its states is recorded once and after an edge.
tran $&step $&stop
linearize
echo settle $&settle >> gates.txt
echo wave logic_inv_1 logic_inv_2 logic_inv_4 logic_inv_4_driver logic_nand2_1 logic_nand2_2 logic_nor2_1 logic_nor2_2 >> gates.txt
wrdata gates_wave.txt v(y_inv_1) v(y_inv_2) v(y_inv_4) v(y_inv_4_driver) v(y_nand2_1) v(y_nand2_2) v(y_nor2_1) v(y_nor2_2)
while state <= 4
  let middle = (state + 0.5)*points
  let sample = (state + 1)*points
  let input_a = v(a_level)[middle]
  let input_b = v(b_level)[middle]
  let start = state*settle
  echo window $&input_a $&input_b $&start >> gates.txt
  foreach gate nand2_1 nand2_2 nor2_1 nor2_2
    let output = v(y_$gate)[sample]
    echo output logic_$gate $&input_a $&input_b $&output >> gates.txt
  end
  if input_a <> v(a_level)[middle - points]
    foreach gate inv_1 inv_2 inv_4 inv_4_driver
      let output = v(y_$gate)[sample]
      echo output logic_$gate $&input_a $&output >> gates.txt
    end
  end
  let state = state + 1
end
.endc
.end
