* SETTLED CODE, read from the logic's outputs at 8.45 us, after done and before the tone
let code = 0
let k = 0
while k < 9
  meas tran level find v(xdut.code$&k) at=8.45u
  let code = code + 2^k*(level gt vdd_level/2)
  let k = k + 1
end
echo "code = $&code"
