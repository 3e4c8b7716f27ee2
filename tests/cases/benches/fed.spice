* deliberate test case: 2.2 kohm across the supply, 0.82 mA and the amplifier stay under 1 mA at 1.8 V
rhungry vdd vss 2.2k
