* Trim code from trim_runs_free, trim_free_hz and, where no code runs free, trim_driven_v
setplot const
let trim_code = -1
let trim_free = -1
let trim_nearest = 1e30
let trim_largest = 0

* A missing vector makes every test below false, so only a complete set is chosen from.
let trim_complete = 0
if length(trim_runs_free) eq 8
  if length(trim_free_hz) eq 8
    if vecmin((trim_runs_free eq 0) or (trim_runs_free eq 1)) eq 1
      if vecmin((trim_runs_free eq 0) or (trim_free_hz gt 0)) eq 1
        let trim_complete = 1
      end
    end
  end
end

* free rule: the code running free nearest the carrier
if trim_complete eq 1
  let trim_index = 0
  while trim_index lt 8
    if trim_runs_free[trim_index] eq 1
      let trim_distance = abs(trim_free_hz[trim_index] - trim_carrier_hz)
      if trim_distance lt trim_nearest
        let trim_code = trim_index
        let trim_nearest = trim_distance
      end
    end
    let trim_index = trim_index + 1
  end
  if trim_code ge 0
    let trim_free = 1
  end
end

* driven rule: the largest fundamental
if trim_complete eq 1
  if trim_code lt 0
    let trim_complete = 0
    if length(trim_driven_v) eq 8
      if vecmin(trim_driven_v) gt 0
        let trim_complete = 1
      end
    end
    if trim_complete eq 1
      let trim_index = 0
      while trim_index lt 8
        if trim_driven_v[trim_index] gt trim_largest
          let trim_code = trim_index
          let trim_largest = trim_driven_v[trim_index]
        end
        let trim_index = trim_index + 1
      end
      let trim_free = 0
    end
  end
end

if trim_code ge 0
  echo "trim_code = $&trim_code"
  echo "trim_free = $&trim_free"
else
  echo "Error: trim search: no code to choose, the runs left no complete set of results"
end
