* tie bench with two loads
.param load = 1u
.param load = 2u
.end
