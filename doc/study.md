# Chopper Sizing Study

## 1 Equations

### 1.1 Efficiency, eq. (1)

The chopper efficiency is the fundamental of the chopped signal V_o at M over the dc input V_S, after Abe, Nakazoe and Abe, "An Ultra-Low Drift dc Chopper Amplifier Using MOSFET for Large Value of Signal-Source Resistance", Section II, eq. (1). While Q1 is closed and Q3 open, M rises toward V_S R_T / (R_S + R_T) with the time constant tau = C_T (R_S // R_T). Q3 resets M at each edge, and the reset time constant C_T R_on3 is taken as zero. drosh.equations.efficiency() evaluates

    eta_f = R_T / (R_S + R_T) | j / (2 pi) (1 + e^(-j w t_on)) + (e^(-(T/2 - t_on)/tau) + e^(-j w t_on)) / (T / tau + j 2 pi) |

with w = 2 pi / T. The fundamental is the complex Fourier coefficient, (1/T) times the integral over one period, so at tau = 0 the efficiency is cos(pi t_on / T) / pi times R_T / (R_S + R_T). At T = 100 us and t_on = 2.34 us that is 0.3175, or -9.97 dB. The efficiency row and Fig. 4 below are given against this tau = 0 value with R_S = 0.

Two tests hold the function. tests/test_equations.py compares it at tau = 5, 20 and 60 us with a numerical Fourier integral of the exponential rise and shows that a factor of 2 in tau, or a rising exponent, falls outside the tolerance. tests/test_eq1_transient.py runs benches/eq1_tran.sp, a transient of three sw_tg cells with ideal pulse phases at R_S = 30 MOhm, tt and 27 C. The transient read -15.051 dB and eq. (1) with C_T from eq. (2) read -15.049 dB, with C_T = 1025.9 fF. 2 C_T gives -19.2 dB and C_T / 2 gives -12.1 dB. Those figures are from the run of that test on the sw_tg of the commit before the resize of Section 2, and the test checks the agreement to 0.05 dB on every run.

### 1.2 Capacitance at M, eq. (2)

C_T is the capacitance that M and IN present while Q1 is closed and Q2 and Q3 are open (Section II, eq. (2)). drosh.equations.c_total() sums named terms, each tagged with the net at its far end, and multiplies each term on a bootstrapped net by (1 - A) for the follower gain A of that net. C_a is kept as its own argument, so C_T less C_a is reported beside C_T. A negative, missing or non-numeric term, a gain above 1 and a term given twice all fail.

The terms come from an operating point. `python3 -m drosh.ct` flattens the netlist, joins the pieces of each net through its plain resistors, which are extraction wiring, and finds every device with a terminal on the named nets. It never uses device names, so it reads the netlist that signoff extracts as well as the schematic. For each MOSFET terminal on the node it takes the capacitance to every terminal off the node from BSIM4's operating point, as listed in the following table. Each plain capacitor with one end on the node is a wiring term.

| Pair | Capacitance read | Kind |
|------|------------------|------|
| drain to gate | -cdg + cgdo | gate |
| drain to bulk | -cdb + capbd | junction |
| drain to source | -cds | channel |
| source to gate | -csg + cgso | gate |
| source to bulk | -csb + capbs | junction |
| gate to source, drain, bulk | -cgs + cgso, -cgd + cgdo, -cgb + cgbo | gate |

The sum over these pairs is exactly the capacitance that an ac run sees at the node when the far nets are held or driven at gain A. tests/test_ct.py compares the two on sw_tg with fixed wells and with A = 0.99, and tests/test_junctions.py does the same on the extracted sw_tg, wiring included. A device that conducts across the edge of the node gives a negative pair and stops the command, and so does a kit device whose capacitance it cannot read.

## 2 Sizing

SIZING

## 3 Fig. 4

FIG4
