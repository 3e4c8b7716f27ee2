* deliberate test case: 1.7 kohm across the supply draws just over 1 mA at 1.8 V
rhungry vdd vss 1.7k
