* CODE SEARCH
* Successive approximation over search_bits bits on bench phase sources, one
* transient a bit, keeping a trial when the comparator reads low. With
* search_bits = 0 the sources $code_source0 to 8 are only set from code.
* Each trial stops 30 ns into the strobe, ahead of its falling edge, because
* the comparator has decided within 10 ns at every corner.
let trial_bit = search_bits - 1
while trial_bit ge -1
  setplot const
  let new_code = code
  if trial_bit ge 0
    let new_code = code + 2^trial_bit
  end

  let code_bit = 0
  while code_bit < 9
    if floor(new_code / 2^code_bit) % 2
      alter $code_source$&code_bit dc = $&vdd_level
    else
      alter $code_source$&code_bit dc = 0
    end
    let code_bit = code_bit + 1
  end

  if trial_bit ge 0
    tran 0.2n 191n 0 5n
    meas tran q_end find v(xdut.q) at=190n
    set q_value = "$&q_end"
    setplot const
    if $q_value lt vdd_level/2
      let code = new_code
    end
    if $?probe
      let tmp = abs(@$probe$delvto_field - draw_first)
      if tmp gt draw_change
        let draw_change = tmp
      end
    end
    echo "trial$&trial_bit = $&new_code"
  end
  let trial_bit = trial_bit - 1
end
