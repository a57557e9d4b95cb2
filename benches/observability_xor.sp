* two sarail__th24comp_1 as XOR, written by python -m sarail.benches.pairs

* SUPPLY
vpwr vpwr 0 {vdd}

* INPUTS
va0 a0 0 pwl(0p 0 12000p 0 12100p {vdd} 36000p {vdd} 36100p 0 60000p 0
+ 60100p {vdd} 96000p {vdd} 96100p 0 120000p 0 120100p {vdd} 132000p {vdd}
+ 132100p 0 168000p 0 168100p {vdd} 192000p {vdd} 192100p 0 204000p 0
+ 204100p {vdd} 228000p {vdd} 228100p 0 252000p 0 252100p {vdd} 288000p {vdd}
+ 288100p 0 312000p 0 312100p {vdd} 324000p {vdd} 324100p 0 360000p 0
+ 360100p {vdd} 384000p {vdd} 384100p 0)
va1 a1 0 pwl(0p 0 396000p 0 396100p {vdd} 420000p {vdd} 420100p 0 444000p 0
+ 444100p {vdd} 480000p {vdd} 480100p 0 504000p 0 504100p {vdd} 516000p {vdd}
+ 516100p 0 552000p 0 552100p {vdd} 576000p {vdd} 576100p 0 588000p 0
+ 588100p {vdd} 612000p {vdd} 612100p 0 636000p 0 636100p {vdd} 672000p {vdd}
+ 672100p 0 696000p 0 696100p {vdd} 708000p {vdd} 708100p 0 744000p 0
+ 744100p {vdd} 768000p {vdd} 768100p 0)
vc0 c0 0 pwl(0p 0 24000p 0 24100p {vdd} 48000p {vdd} 48100p 0 72000p 0
+ 72100p {vdd} 84000p {vdd} 84100p 0 108000p 0 108100p {vdd} 144000p {vdd}
+ 144100p 0 156000p 0 156100p {vdd} 180000p {vdd} 180100p 0 408000p 0
+ 408100p {vdd} 432000p {vdd} 432100p 0 456000p 0 456100p {vdd} 468000p {vdd}
+ 468100p 0 492000p 0 492100p {vdd} 528000p {vdd} 528100p 0 540000p 0
+ 540100p {vdd} 564000p {vdd} 564100p 0)
vc1 c1 0 pwl(0p 0 216000p 0 216100p {vdd} 240000p {vdd} 240100p 0 264000p 0
+ 264100p {vdd} 276000p {vdd} 276100p 0 300000p 0 300100p {vdd} 336000p {vdd}
+ 336100p 0 348000p 0 348100p {vdd} 372000p {vdd} 372100p 0 600000p 0
+ 600100p {vdd} 624000p {vdd} 624100p 0 648000p 0 648100p {vdd} 660000p {vdd}
+ 660100p 0 684000p 0 684100p {vdd} 720000p {vdd} 720100p 0 732000p 0
+ 732100p {vdd} 756000p {vdd} 756100p 0)

* GATES AND LOADS
xs1 a1 c1 a0 c0 0 0 vpwr vpwr s1 sarail__th24comp_1
xs0 a0 c1 a1 c0 0 0 vpwr vpwr s0 sarail__th24comp_1
cs1 s1 0 2f
cs0 s0 0 2f

* STEPS
* Step n runs from 12 (n - 1) to 12 n ns, and its outputs end at the model's values.
* step  A0  A1  C0  C1  S1  S0
*    1   0   0   0   0   0   0
*    2   1   0   0   0   0   0
*    3   1   0   1   0   0   1
*    4   0   0   1   0   0   1
*    5   0   0   0   0   0   0
*    6   1   0   0   0   0   0
*    7   1   0   1   0   0   1
*    8   1   0   0   0   0   1
*    9   0   0   0   0   0   0
*   10   0   0   1   0   0   0
*   11   1   0   1   0   0   1
*   12   0   0   1   0   0   1
*   13   0   0   0   0   0   0
*   14   0   0   1   0   0   0
*   15   1   0   1   0   0   1
*   16   1   0   0   0   0   1
*   17   0   0   0   0   0   0
*   18   1   0   0   0   0   0
*   19   1   0   0   1   1   0
*   20   0   0   0   1   1   0
*   21   0   0   0   0   0   0
*   22   1   0   0   0   0   0
*   23   1   0   0   1   1   0
*   24   1   0   0   0   1   0
*   25   0   0   0   0   0   0
*   26   0   0   0   1   0   0
*   27   1   0   0   1   1   0
*   28   0   0   0   1   1   0
*   29   0   0   0   0   0   0
*   30   0   0   0   1   0   0
*   31   1   0   0   1   1   0
*   32   1   0   0   0   1   0
*   33   0   0   0   0   0   0
*   34   0   1   0   0   0   0
*   35   0   1   1   0   1   0
*   36   0   0   1   0   1   0
*   37   0   0   0   0   0   0
*   38   0   1   0   0   0   0
*   39   0   1   1   0   1   0
*   40   0   1   0   0   1   0
*   41   0   0   0   0   0   0
*   42   0   0   1   0   0   0
*   43   0   1   1   0   1   0
*   44   0   0   1   0   1   0
*   45   0   0   0   0   0   0
*   46   0   0   1   0   0   0
*   47   0   1   1   0   1   0
*   48   0   1   0   0   1   0
*   49   0   0   0   0   0   0
*   50   0   1   0   0   0   0
*   51   0   1   0   1   0   1
*   52   0   0   0   1   0   1
*   53   0   0   0   0   0   0
*   54   0   1   0   0   0   0
*   55   0   1   0   1   0   1
*   56   0   1   0   0   0   1
*   57   0   0   0   0   0   0
*   58   0   0   0   1   0   0
*   59   0   1   0   1   0   1
*   60   0   0   0   1   0   1
*   61   0   0   0   0   0   0
*   62   0   0   0   1   0   0
*   63   0   1   0   1   0   1
*   64   0   1   0   0   0   1
*   65   0   0   0   0   0   0

* The transient is a command of the control section and no .tran, so that batch mode runs it once.
.control
set num_threads=1
tran 10p 780000p 0 20p
linearize v(vpwr) v(s1) v(s0)

* MODEL VALUES
* keeps is 1 where the output keeps the value of the step before.
compose model_s1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose keeps_s1 values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose model_s0 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
compose keeps_s0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0

* COUNT
* Each test passes where it holds, so that a NaN counts as an error.
let supply = v(vpwr)[0]
let band = 0.1 * supply
let half = 0.5 * supply
let points = 1200
let steps = 65
let samples = length(time)
let needed = steps * points + 1
if samples ne needed
  echo error: the transient gave $&samples samples where the 65 steps need $&needed
else
  let errors = 0
  let step = 0
  while step lt steps
    let number = step + 1
    let first = step * points
    let last = first + points
    let fine = 1
    let final = v(s1)[last]
    let rail = model_s1[step] * supply
    let ends = abs(final - rail) le band
    if ends eq 0
      echo step $&number S1 ends at $&final V where the model gives $&rail V
      let fine = 0
    end
    if keeps_s1[step] eq 1
      let low = vecmin(v(s1)[first,last])
      let high = vecmax(v(s1)[first,last])
      let kept = model_s1[step]
      let worst = kept * low + (1 - kept) * high
      let stays = kept * (low ge half) + (1 - kept) * (high le half)
      if stays eq 0
        echo step $&number S1 crosses vdd/2 while it keeps $&kept and reaches $&worst V
        let fine = 0
      end
    end
    let final = v(s0)[last]
    let rail = model_s0[step] * supply
    let ends = abs(final - rail) le band
    if ends eq 0
      echo step $&number S0 ends at $&final V where the model gives $&rail V
      let fine = 0
    end
    if keeps_s0[step] eq 1
      let low = vecmin(v(s0)[first,last])
      let high = vecmax(v(s0)[first,last])
      let kept = model_s0[step]
      let worst = kept * low + (1 - kept) * high
      let stays = kept * (low ge half) + (1 - kept) * (high le half)
      if stays eq 0
        echo step $&number S0 crosses vdd/2 while it keeps $&kept and reaches $&worst V
        let fine = 0
      end
    end
    let errors = errors + 1 - fine
    let step = step + 1
  end
  echo errors = $&errors
end
.endc

.end
