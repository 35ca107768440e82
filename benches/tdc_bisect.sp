TDC code widths: the stop edge bisected onto the thresholds of a few codes
.include corner.spice
.include stdcells.spice
.include cells.spice
.include bisect_targets.spice
.options trtol=1 klu
.csparam high={vdd}

* supplies, one per block for power
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vtdc vdd_tdc 0 {vdd}

* reference through a standard cell, then refbuf into the TDC and a 50 fF clock tree
Vsrc src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Xsrc src 0 0 vdd vdd ref_in sky130_fd_sc_hd__buf_2
Xrefbuf ref_in start vdd_ref 0 refbuf
Xtree start 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* stop through a standard cell
Vstp stp 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.6n {vdd} 0.65n 0 4.5n 0 4.55n {vdd})
Xstp stp 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2

* TDC with the logic's load on each output, a kit inv_1 and 10 fF of route (wire load estimate)
Xtdc start stop q79 q78 q77 q76 q75 q74 q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57
+ q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30
+ q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ q0 vdd_tdc 0 tdc
XL0 q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__inv_1
Xwire0 q0 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__inv_1
Xwire1 q1 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__inv_1
Xwire2 q2 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL3 q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__inv_1
Xwire3 q3 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL4 q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__inv_1
Xwire4 q4 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL5 q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__inv_1
Xwire5 q5 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL6 q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__inv_1
Xwire6 q6 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__inv_1
Xwire7 q7 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL8 q8 0 0 vdd vdd qb8 sky130_fd_sc_hd__inv_1
Xwire8 q8 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL9 q9 0 0 vdd vdd qb9 sky130_fd_sc_hd__inv_1
Xwire9 q9 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL10 q10 0 0 vdd vdd qb10 sky130_fd_sc_hd__inv_1
Xwire10 q10 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL11 q11 0 0 vdd vdd qb11 sky130_fd_sc_hd__inv_1
Xwire11 q11 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL12 q12 0 0 vdd vdd qb12 sky130_fd_sc_hd__inv_1
Xwire12 q12 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL13 q13 0 0 vdd vdd qb13 sky130_fd_sc_hd__inv_1
Xwire13 q13 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL14 q14 0 0 vdd vdd qb14 sky130_fd_sc_hd__inv_1
Xwire14 q14 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL15 q15 0 0 vdd vdd qb15 sky130_fd_sc_hd__inv_1
Xwire15 q15 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL16 q16 0 0 vdd vdd qb16 sky130_fd_sc_hd__inv_1
Xwire16 q16 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL17 q17 0 0 vdd vdd qb17 sky130_fd_sc_hd__inv_1
Xwire17 q17 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL18 q18 0 0 vdd vdd qb18 sky130_fd_sc_hd__inv_1
Xwire18 q18 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL19 q19 0 0 vdd vdd qb19 sky130_fd_sc_hd__inv_1
Xwire19 q19 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL20 q20 0 0 vdd vdd qb20 sky130_fd_sc_hd__inv_1
Xwire20 q20 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL21 q21 0 0 vdd vdd qb21 sky130_fd_sc_hd__inv_1
Xwire21 q21 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL22 q22 0 0 vdd vdd qb22 sky130_fd_sc_hd__inv_1
Xwire22 q22 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL23 q23 0 0 vdd vdd qb23 sky130_fd_sc_hd__inv_1
Xwire23 q23 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL24 q24 0 0 vdd vdd qb24 sky130_fd_sc_hd__inv_1
Xwire24 q24 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL25 q25 0 0 vdd vdd qb25 sky130_fd_sc_hd__inv_1
Xwire25 q25 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL26 q26 0 0 vdd vdd qb26 sky130_fd_sc_hd__inv_1
Xwire26 q26 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL27 q27 0 0 vdd vdd qb27 sky130_fd_sc_hd__inv_1
Xwire27 q27 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL28 q28 0 0 vdd vdd qb28 sky130_fd_sc_hd__inv_1
Xwire28 q28 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL29 q29 0 0 vdd vdd qb29 sky130_fd_sc_hd__inv_1
Xwire29 q29 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL30 q30 0 0 vdd vdd qb30 sky130_fd_sc_hd__inv_1
Xwire30 q30 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL31 q31 0 0 vdd vdd qb31 sky130_fd_sc_hd__inv_1
Xwire31 q31 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL32 q32 0 0 vdd vdd qb32 sky130_fd_sc_hd__inv_1
Xwire32 q32 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL33 q33 0 0 vdd vdd qb33 sky130_fd_sc_hd__inv_1
Xwire33 q33 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL34 q34 0 0 vdd vdd qb34 sky130_fd_sc_hd__inv_1
Xwire34 q34 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL35 q35 0 0 vdd vdd qb35 sky130_fd_sc_hd__inv_1
Xwire35 q35 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL36 q36 0 0 vdd vdd qb36 sky130_fd_sc_hd__inv_1
Xwire36 q36 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL37 q37 0 0 vdd vdd qb37 sky130_fd_sc_hd__inv_1
Xwire37 q37 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL38 q38 0 0 vdd vdd qb38 sky130_fd_sc_hd__inv_1
Xwire38 q38 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL39 q39 0 0 vdd vdd qb39 sky130_fd_sc_hd__inv_1
Xwire39 q39 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL40 q40 0 0 vdd vdd qb40 sky130_fd_sc_hd__inv_1
Xwire40 q40 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL41 q41 0 0 vdd vdd qb41 sky130_fd_sc_hd__inv_1
Xwire41 q41 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL42 q42 0 0 vdd vdd qb42 sky130_fd_sc_hd__inv_1
Xwire42 q42 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL43 q43 0 0 vdd vdd qb43 sky130_fd_sc_hd__inv_1
Xwire43 q43 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL44 q44 0 0 vdd vdd qb44 sky130_fd_sc_hd__inv_1
Xwire44 q44 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL45 q45 0 0 vdd vdd qb45 sky130_fd_sc_hd__inv_1
Xwire45 q45 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL46 q46 0 0 vdd vdd qb46 sky130_fd_sc_hd__inv_1
Xwire46 q46 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL47 q47 0 0 vdd vdd qb47 sky130_fd_sc_hd__inv_1
Xwire47 q47 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL48 q48 0 0 vdd vdd qb48 sky130_fd_sc_hd__inv_1
Xwire48 q48 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL49 q49 0 0 vdd vdd qb49 sky130_fd_sc_hd__inv_1
Xwire49 q49 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL50 q50 0 0 vdd vdd qb50 sky130_fd_sc_hd__inv_1
Xwire50 q50 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL51 q51 0 0 vdd vdd qb51 sky130_fd_sc_hd__inv_1
Xwire51 q51 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL52 q52 0 0 vdd vdd qb52 sky130_fd_sc_hd__inv_1
Xwire52 q52 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL53 q53 0 0 vdd vdd qb53 sky130_fd_sc_hd__inv_1
Xwire53 q53 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL54 q54 0 0 vdd vdd qb54 sky130_fd_sc_hd__inv_1
Xwire54 q54 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL55 q55 0 0 vdd vdd qb55 sky130_fd_sc_hd__inv_1
Xwire55 q55 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL56 q56 0 0 vdd vdd qb56 sky130_fd_sc_hd__inv_1
Xwire56 q56 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL57 q57 0 0 vdd vdd qb57 sky130_fd_sc_hd__inv_1
Xwire57 q57 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL58 q58 0 0 vdd vdd qb58 sky130_fd_sc_hd__inv_1
Xwire58 q58 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL59 q59 0 0 vdd vdd qb59 sky130_fd_sc_hd__inv_1
Xwire59 q59 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL60 q60 0 0 vdd vdd qb60 sky130_fd_sc_hd__inv_1
Xwire60 q60 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL61 q61 0 0 vdd vdd qb61 sky130_fd_sc_hd__inv_1
Xwire61 q61 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL62 q62 0 0 vdd vdd qb62 sky130_fd_sc_hd__inv_1
Xwire62 q62 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL63 q63 0 0 vdd vdd qb63 sky130_fd_sc_hd__inv_1
Xwire63 q63 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL64 q64 0 0 vdd vdd qb64 sky130_fd_sc_hd__inv_1
Xwire64 q64 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL65 q65 0 0 vdd vdd qb65 sky130_fd_sc_hd__inv_1
Xwire65 q65 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL66 q66 0 0 vdd vdd qb66 sky130_fd_sc_hd__inv_1
Xwire66 q66 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL67 q67 0 0 vdd vdd qb67 sky130_fd_sc_hd__inv_1
Xwire67 q67 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL68 q68 0 0 vdd vdd qb68 sky130_fd_sc_hd__inv_1
Xwire68 q68 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL69 q69 0 0 vdd vdd qb69 sky130_fd_sc_hd__inv_1
Xwire69 q69 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL70 q70 0 0 vdd vdd qb70 sky130_fd_sc_hd__inv_1
Xwire70 q70 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL71 q71 0 0 vdd vdd qb71 sky130_fd_sc_hd__inv_1
Xwire71 q71 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL72 q72 0 0 vdd vdd qb72 sky130_fd_sc_hd__inv_1
Xwire72 q72 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL73 q73 0 0 vdd vdd qb73 sky130_fd_sc_hd__inv_1
Xwire73 q73 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL74 q74 0 0 vdd vdd qb74 sky130_fd_sc_hd__inv_1
Xwire74 q74 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL75 q75 0 0 vdd vdd qb75 sky130_fd_sc_hd__inv_1
Xwire75 q75 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL76 q76 0 0 vdd vdd qb76 sky130_fd_sc_hd__inv_1
Xwire76 q76 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL77 q77 0 0 vdd vdd qb77 sky130_fd_sc_hd__inv_1
Xwire77 q77 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL78 q78 0 0 vdd vdd qb78 sky130_fd_sc_hd__inv_1
Xwire78 q78 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XL79 q79 0 0 vdd vdd qb79 sky130_fd_sc_hd__inv_1
Xwire79 q79 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set high = "$&high"

* targets: flop, bracket centre and half width from the source fall, and the earlier target of the same parity
let bits = vector(3)
let centres = vector(3)
let halves = vector(3)
let follows = vector(3)
let found = vector(3)
let bits[0] = bit_0
let bits[1] = bit_1
let bits[2] = bit_2
let centres[0] = centre_0
let centres[1] = centre_1
let centres[2] = centre_2
let halves[0] = half_0
let halves[1] = half_1
let halves[2] = half_2
let follows[0] = follow_0
let follows[1] = follow_1
let follows[2] = follow_2

* each read clears the flops at rest and samples one stop edge; a bracket end is trusted only once read
* an end that reads the wrong way moves the bracket past it, so the threshold is never placed outside two reads
let read = 0
let target = 0
while target < 3
  let bit = bits[target]
  set bit = "$&bit"
  let centre = centres[target]
  if follows[target] >= 0
    let earlier = follows[target]
    let centre = centre + found[earlier] - centres[earlier]
  end
  let low = centre - halves[target]
  let high_end = centre + halves[target]
  let low_read = 0
  let high_read = 0
  let done = 0
  while done = 0 & read < bisect_most
    let kind = 0
    let probe = (low + high_end) / 2
    if high_end - low <= bisect_limit
      if low_read = 0
        let kind = 1
        let probe = low
      else
        let kind = 2
        let probe = high_end
      end
    end
    let edge = 3n + probe
    let top = edge + 50p
* Read 3 ns after the stop edge. A flop read within a few fs of its threshold may still be undecided when
* its pulse ends, and at ss it then takes up to about 2.1 ns to settle.
    let finish = edge + 3n
    let sample = finish - 20p
    set edge = "$&edge"
    set top = "$&top"
    set finish = "$&finish"
    set sample = "$&sample"
    alter @vstp[pwl] = [ 0 0 0.1n 0 0.15n $high 0.6n $high 0.65n 0 $edge 0 $top $high ]
    tran 50p $finish
    set index = "$&read"
    set file = sweep_{$index}.txt
    wrdata $file start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50
+ q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77
+ q78 q79
    let level = -1
    meas tran level find v(q{$bit}) at=$sample
    let read = read + 1
    if level > $high / 2
      if kind = 1
        let high_end = low
        let low = low - 2 * halves[target]
        let low_read = 0
      else
        let high_end = probe
      end
      let high_read = 1
    else
      if kind = 2
        let low = high_end
        let high_end = high_end + 2 * halves[target]
        let high_read = 0
      else
        let low = probe
      end
      let low_read = 1
    end
    if high_end - low <= bisect_limit & low_read = 1 & high_read = 1
      let done = 1
    end
  end
  let found[target] = (low + high_end) / 2
  let target = target + 1
end
echo bisect_reads = $&read
.endc
.end
