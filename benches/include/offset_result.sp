* offset as the mean of the balancing inputs in both DAC states
.control
setplot const
let vos_mv = 1000*(offset_first + balance_vin)/2
let balance_first_mv = 1000*offset_first
let balance_second_mv = 1000*balance_vin
echo "balance_first_mv = $&balance_first_mv"
echo "balance_second_mv = $&balance_second_mv"
echo "vos_mv = $&vos_mv"
.endc
