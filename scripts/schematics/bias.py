import sys
from sheet import Sheet

sheet = Sheet()
for index, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("opin", "nbias"), ("opin", "pbias")]):
    sheet.port(kind, 40, -600 + 40 * index, net, index + 1)

sheet.text(40, -700, "constant-gm core", 0.4)
sheet.fet("pfet", "M3", 300, -440, "pbias", "pbias", "vdd", "vdd", 8, 1, note="pbias diode, unit 20 uA")
sheet.fet("pfet", "M4", 600, -440, "nbias", "pbias", "vdd", "vdd", 8, 1)
sheet.fet("nfet", "M2", 300, -280, "pbias", "nbias", "ns", "vss", 4, 1, mult=4, note="k = 4")
sheet.fet("nfet", "M1", 600, -280, "nbias", "nbias", "vss", "vss", 4, 1, note="nbias diode, unit 20 uA")
sheet.res("R1", 320, -160, "ns", "vss", "vss", 8.25, "res_high_po_0p69",
          note="about 4.4 kohm, sets 20 uA at tt")

sheet.text(900, -700, "start-up", 0.4)
sheet.fet("pfet", "M5", 900, -440, "startup", "vss", "vdd", "vdd", 0.42, 10,
          note="weak pull-up, about 1 uA")
sheet.fet("nfet", "M6", 900, -280, "startup", "nbias", "vss", "vss", 4, 1)
sheet.fet("nfet", "M7", 1150, -280, "pbias", "startup", "vss", "vss", 1, 0.5)

sheet.cap("CW1", 1400, -480, "nbias", "vss", "6f")
sheet.cap("CW2", 1500, -480, "pbias", "vss", "6f")
sheet.cap("CW3", 1400, -300, "ns", "vss", "3f")
sheet.cap("CW4", 1500, -300, "startup", "vss", "3f")

sheet.write(sys.argv[1])
