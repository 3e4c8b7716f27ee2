* deliberate test case: an ideal source holds outp 0.11 V under vss, just past the 0.1 V margin
ebroken outp 0 vss vdd 0.0611
