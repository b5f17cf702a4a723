* trim at 27 C from a 10 us ramp at code 16, read at 90 us, by the production law I(code) = I(16) 65 / (81 - code);
* a short run at the supply's zero first reads the bench temperature to return to
tran 1n 2n
let bench_temp = v(temp_c)[0]
set bench_temp = "$&bench_temp"
option temp=27
tran 0.2u 90u
let total = i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)
let mean16 = total[length(total) - 1] / 4
let trimmed = floor(81 - 65 * mean16 / 1e-6 + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
set code = "$&trimmed"
echo "trim_code = $code"
alterparam code = $code
option temp=$bench_temp
