# a bit cell LEF whose SIZE line is cut short
MACRO ugm_latbit_1
  SIZE 4.320 BY
END ugm_latbit_1
