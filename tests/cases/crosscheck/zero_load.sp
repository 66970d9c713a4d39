* tie bench with a zero load
.param load = 0
.end
