* tie bench without a load
Vdd vdd 0 {vdd}
.end
