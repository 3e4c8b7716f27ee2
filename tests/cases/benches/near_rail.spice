* deliberate test case: an ideal source holds outp 0.09 V under vss, just inside the 0.1 V margin
ebroken outp 0 vss vdd 0.05
