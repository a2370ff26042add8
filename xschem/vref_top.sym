v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* vref_top.sym  Symbol of the vref macro, hand-written, not generated
* =============================================================================
* spice_primitive keeps xschem from writing an empty .subckt vref_top into the
* netlist, where it would shadow the macro; include spice/vref_top.spice instead.
}
G {}
K {type=subcircuit
format="@name @pinlist vref_top"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100  -80  100  -80 {}
L 4  100  -80  100   80 {}
L 4  100   80 -100   80 {}
L 4 -100   80 -100  -80 {}
L 7    0 -100    0  -80 {}
L 7    0   80    0  100 {}
L 4  100  -20  120  -20 {}
L 4 -120   40 -100   40 {}
L 4 -120   20 -100   20 {}
L 4 -120    0 -100    0 {}
L 4 -120  -20 -100  -20 {}
L 4 -120  -40 -100  -40 {}
L 4  100   20  120   20 {}
B 5   -2.5 -102.5    2.5  -97.5 {name=VDD   dir=inout}
B 5   -2.5   97.5    2.5  102.5 {name=VSS   dir=inout}
B 5  117.5  -22.5  122.5  -17.5 {name=VREF  dir=out}
B 5 -122.5   37.5 -117.5   42.5 {name=TRIM0 dir=in}
B 5 -122.5   17.5 -117.5   22.5 {name=TRIM1 dir=in}
B 5 -122.5   -2.5 -117.5    2.5 {name=TRIM2 dir=in}
B 5 -122.5  -22.5 -117.5  -17.5 {name=TRIM3 dir=in}
B 5 -122.5  -42.5 -117.5  -37.5 {name=TRIM4 dir=in}
B 5  117.5   17.5  122.5   22.5 {name=READY dir=out}
T {VDD}        0  -76 0 0 0.2  0.2  {hcenter=true}
T {VSS}        0   62 0 0 0.2  0.2  {hcenter=true}
T {VREF}      95  -26 0 1 0.2  0.2  {}
T {TRIM0}    -95   34 0 0 0.2  0.2  {}
T {TRIM1}    -95   14 0 0 0.2  0.2  {}
T {TRIM2}    -95   -6 0 0 0.2  0.2  {}
T {TRIM3}    -95  -26 0 0 0.2  0.2  {}
T {TRIM4}    -95  -46 0 0 0.2  0.2  {}
T {READY}     95   14 0 1 0.2  0.2  {}
T {vref_top}   0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name}      0  105 0 0 0.2  0.2  {hcenter=true}
