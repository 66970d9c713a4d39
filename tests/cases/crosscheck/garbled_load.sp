* tie bench with a garbled load
.param load = 1volt
.end
