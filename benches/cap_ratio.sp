* capacitance ratio and coupling of the MiM arrays of the library
* Every port of an array has its own 0 V source. Each run drives one port with 1 V AC at 1 MHz, so
* the current in every other source reads the capacitance between the driven port and that port
* alone. Dummy nets go to VSS. The deck writes the capacitances to cap_table.txt, and
* benches/cap_ratio.py prints ratio_err_pct and coupling_pct of each array from it.

VSS vss 0 0

* FRONT-END ARRAY
V1_TOP top1 0 DC 0 AC 0
V1_CF0 cf0 0 DC 0 AC 0
V1_B0 b01 0 DC 0 AC 0
V1_B1 b11 0 DC 0 AC 0
V1_INJ inj 0 DC 0 AC 0
X1 top1 cf0 b01 b11 inj vss vss fc_capbank_cf4_b1_b2_inj1

* BINARY ARRAY
V2_TOP top2 0 DC 0 AC 0
V2_B0 b02 0 DC 0 AC 0
V2_B1 b12 0 DC 0 AC 0
V2_B2 b22 0 DC 0 AC 0
X2 top2 b02 b12 b22 vss vss fc_capbank_b1_b2_b4

* CSA ARRAY
V3_TOP top3 0 DC 0 AC 0
V3_CF0 cf03 0 DC 0 AC 0
V3_B0 b03 0 DC 0 AC 0
V3_B1 b13 0 DC 0 AC 0
V3_INJ inj3 0 DC 0 AC 0
X3 top3 cf03 b03 b13 inj3 vss vss fc_capbank_cf8_b1_b2_inj2

.control
* ARRAYS: index, cell, then each group with its designed units in port order
echo "array 1 fc_capbank_cf4_b1_b2_inj1 CF0 4 B0 1 B1 2 INJ 1" > cap_table.txt
echo "array 2 fc_capbank_b1_b2_b4 B0 1 B1 2 B2 4" >> cap_table.txt
echo "array 3 fc_capbank_cf8_b1_b2_inj2 CF0 8 B0 1 B1 2 INJ 2" >> cap_table.txt

* FRONT-END ARRAY
foreach drive v1_top v1_cf0 v1_b0 v1_b1 v1_inj
  alter $drive acmag = 1
  ac lin 1 1meg 1meg
  foreach sense v1_top v1_cf0 v1_b0 v1_b1 v1_inj
    let farads = mag(i($sense)) / (2 * pi * 1e6)
    echo "$drive $sense $&farads" >> cap_table.txt
  end
  alter $drive acmag = 0
end

* BINARY ARRAY
foreach drive v2_top v2_b0 v2_b1 v2_b2
  alter $drive acmag = 1
  ac lin 1 1meg 1meg
  foreach sense v2_top v2_b0 v2_b1 v2_b2
    let farads = mag(i($sense)) / (2 * pi * 1e6)
    echo "$drive $sense $&farads" >> cap_table.txt
  end
  alter $drive acmag = 0
end

* CSA ARRAY
foreach drive v3_top v3_cf0 v3_b0 v3_b1 v3_inj
  alter $drive acmag = 1
  ac lin 1 1meg 1meg
  foreach sense v3_top v3_cf0 v3_b0 v3_b1 v3_inj
    let farads = mag(i($sense)) / (2 * pi * 1e6)
    echo "$drive $sense $&farads" >> cap_table.txt
  end
  alter $drive acmag = 0
end
.endc
.end
