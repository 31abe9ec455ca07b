* Trim inputs at code trim_set_code, TRIM0 the smallest step
alter vtrim0 dc = trim_high_v * (trim_set_code % 2)
alter vtrim1 dc = trim_high_v * (floor(trim_set_code / 2) % 2)
alter vtrim2 dc = trim_high_v * floor(trim_set_code / 4)
