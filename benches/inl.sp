PEPLIX INL testbench: nine levels in each range
* ---------------------------------------------------------------------------
* inl.sp  linearity of both ranges from the column line
* ---------------------------------------------------------------------------
* Nine light levels per range span a 0.52 V output swing from dark. Two first
* runs scale the levels to that swing at this corner. Each frame then prints
* its column step at the sample instants and its output, and inl.py fits the
* line.

.include column.inc

vdd vdd 0 {vdd}

* x4
.param full4=28u
xl4_0 vdd o4_0 column range4=1 ip={full4*0/8} tp=316n
xl4_1 vdd o4_1 column range4=1 ip={full4*1/8} tp=316n
xl4_2 vdd o4_2 column range4=1 ip={full4*2/8} tp=316n
xl4_3 vdd o4_3 column range4=1 ip={full4*3/8} tp=316n
xl4_4 vdd o4_4 column range4=1 ip={full4*4/8} tp=316n
xl4_5 vdd o4_5 column range4=1 ip={full4*5/8} tp=316n
xl4_6 vdd o4_6 column range4=1 ip={full4*6/8} tp=316n
xl4_7 vdd o4_7 column range4=1 ip={full4*7/8} tp=316n
xl4_8 vdd o4_8 column range4=1 ip={full4*8/8} tp=316n

* x1
.param full1=110u
xl1_0 vdd o1_0 column range4=0 ip={full1*0/8} tp=316n
xl1_1 vdd o1_1 column range4=0 ip={full1*1/8} tp=316n
xl1_2 vdd o1_2 column range4=0 ip={full1*2/8} tp=316n
xl1_3 vdd o1_3 column range4=0 ip={full1*3/8} tp=316n
xl1_4 vdd o1_4 column range4=0 ip={full1*4/8} tp=316n
xl1_5 vdd o1_5 column range4=0 ip={full1*5/8} tp=316n
xl1_6 vdd o1_6 column range4=0 ip={full1*6/8} tp=316n
xl1_7 vdd o1_7 column range4=0 ip={full1*7/8} tp=316n
xl1_8 vdd o1_8 column range4=0 ip={full1*8/8} tp=316n

.control
set num_threads=1
save o4_0 o4_1 o4_2 o4_3 o4_4 o4_5 o4_6 o4_7 o4_8
+ o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1_8
+ xl4_0.xtop.col xl4_1.xtop.col xl4_2.xtop.col xl4_3.xtop.col xl4_4.xtop.col
+ xl4_5.xtop.col xl4_6.xtop.col xl4_7.xtop.col xl4_8.xtop.col
+ xl1_0.xtop.col xl1_1.xtop.col xl1_2.xtop.col xl1_3.xtop.col xl1_4.xtop.col
+ xl1_5.xtop.col xl1_6.xtop.col xl1_7.xtop.col xl1_8.xtop.col

* scale both ranges to a 0.52 V swing, twice, because a first guess past
* full scale clips the x4 output and starves the x1 transfer. The target sits
* 20 mV above full scale, so the swing rows see a range that falls short of
* 0.5 V and not the rounding of the scaling.
set full4 = 28u
set full1 = 110u
foreach round 1 2
  tran 0.1n 950n 0 0.5n
  meas tran low4 avg v(o4_0) from=880n to=920n
  meas tran high4 avg v(o4_8) from=880n to=920n
  meas tran low1 avg v(o1_0) from=880n to=920n
  meas tran high1 avg v(o1_8) from=880n to=920n
  let scaled4 = $full4 * 0.52 / (high4 - low4)
  let scaled1 = $full1 * 0.52 / (high1 - low1)
  set full4 = $&scaled4
  set full1 = $&scaled1
  alterparam full4 = $full4
  alterparam full1 = $full1
  reset
end

tran 0.1n 950n 0 0.5n
foreach range 4 1
  foreach level 0 1 2 3 4 5 6 7 8
    meas tran reset find v(xl{$range}_{$level}.xtop.col) at=300.5n
    meas tran signal find v(xl{$range}_{$level}.xtop.col) at=750.5n
    meas tran output avg v(o{$range}_{$level}) from=880n to=920n
    let step = reset - signal
    echo "inl_point x$range $level $&step $&output"
    unlet reset signal output step
  end
end
.endc
.end
