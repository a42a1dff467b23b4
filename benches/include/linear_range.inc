* ----------------------------------------------------------------------------
* linear_range.inc         3 dB linear range of a DC transfer sweep
* ----------------------------------------------------------------------------

* Control lines, read inside a .control block after a dc sweep. The deck sets
* out_p and out_n, the two outputs over the sweep, and reads linear (V, the
* smaller single-ended reach), reach_up, reach_down, out_cm and slope0.

let x = out_p - out_n
let slope = deriv(x)
let points = length(x)

* Centre where x crosses zero
let centre = 0
let index = 1
while index < points
  if x[index - 1] < 0
    if x[index] >= 0
      let centre = index
    end
  end
  let index = index + 1
end
let slope0 = slope[centre]
let out_cm = (out_p[centre] + out_n[centre])/2

* Walk outwards while the slope stays within 3 dB of the centre
let upper = centre
let inside = 1
while inside > 0
  if upper >= points - 1
    let inside = 0
  else
    if slope[upper + 1] < slope0/sqrt(2)
      let inside = 0
    else
      if slope[upper + 1] > slope0*sqrt(2)
        let inside = 0
      else
        let upper = upper + 1
      end
    end
  end
end
let lower = centre
let inside = 1
while inside > 0
  if lower <= 1
    let inside = 0
  else
    if slope[lower - 1] < slope0/sqrt(2)
      let inside = 0
    else
      if slope[lower - 1] > slope0*sqrt(2)
        let inside = 0
      else
        let lower = lower - 1
      end
    end
  end
end
let reach_up = max(abs(out_p[upper] - out_cm), abs(out_n[upper] - out_cm))
let reach_down = max(abs(out_p[lower] - out_cm), abs(out_n[lower] - out_cm))
let linear = min(reach_up, reach_down)
