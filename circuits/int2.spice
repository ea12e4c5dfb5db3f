* second integrator
.subckt int2 INP INN SUMP SUMN OUTP OUTN VCM IB MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS
Xloop INP INN SUMP SUMN OUTP OUTN OUTP OUTN VCM IB MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS int2_open
.ends int2

* The ota drives DRIVEP and DRIVEN and every outer load sits on OUTP and OUTN, so a
* testbench can break the differential loop between them. The integrator ties them.
.subckt int2_open INP INN SUMP SUMN DRIVEP DRIVEN OUTP OUTN VCM IB MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS

* amplifier, summing node P to the inverting input
Xota SUMN SUMP DRIVEP DRIVEN VCM IB THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS ota

* mode select
XMIP MODEB MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN MODEB MODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input legs, P side
* Both legs are 3% under the nominal 48.8 k and 195 k because the second OTA sees a
* smaller feedback factor, which stretches its effective RC more than the first one's
* (trim bench at tt). The 40 kHz leg is a further 3% shorter so that both modes sit
* alike in the trim span, though each has its own code.
XRFASTP1 INP FASTP1 VSS rsil w=0.5u l=839.7u
XRFASTP2 FASTP1 FASTP2 VSS rsil w=0.5u l=839.7u
XRFASTP3 FASTP2 FASTP3 VSS rsil w=0.5u l=839.7u
XRFASTP4 FASTP3 FASTP VSS rsil w=0.5u l=839.7u
XSFASTPN FASTP MODE SUMP VSS sg13_lv_nmos w=84u l=0.13u ng=21 ; 1% of 45.3k at 38 kOhm um, ss
XSFASTPP FASTP MODEB SUMP VDDA sg13_lv_pmos w=84u l=0.13u ng=21
XRSLOWP1 INP SLOWP1 VSS rsil w=0.5u l=3595.6u
XRSLOWP2 SLOWP1 SLOWP2 VSS rsil w=0.5u l=3595.6u
XRSLOWP3 SLOWP2 SLOWP3 VSS rsil w=0.5u l=3595.6u
XRSLOWP4 SLOWP3 SLOWP VSS rsil w=0.5u l=3595.6u
XSSLOWPN SLOWP MODEB SUMP VSS sg13_lv_nmos w=21u l=0.13u ng=5 ; 1% of 196k at 38 kOhm um, ss
XSSLOWPP SLOWP MODE SUMP VDDA sg13_lv_pmos w=21u l=0.13u ng=5

* input legs, N side
XRFASTN1 INN FASTN1 VSS rsil w=0.5u l=839.7u
XRFASTN2 FASTN1 FASTN2 VSS rsil w=0.5u l=839.7u
XRFASTN3 FASTN2 FASTN3 VSS rsil w=0.5u l=839.7u
XRFASTN4 FASTN3 FASTN VSS rsil w=0.5u l=839.7u
XSFASTNN FASTN MODE SUMN VSS sg13_lv_nmos w=84u l=0.13u ng=21 ; 1% of 45.3k at 38 kOhm um, ss
XSFASTNP FASTN MODEB SUMN VDDA sg13_lv_pmos w=84u l=0.13u ng=21
XRSLOWN1 INN SLOWN1 VSS rsil w=0.5u l=3595.6u
XRSLOWN2 SLOWN1 SLOWN2 VSS rsil w=0.5u l=3595.6u
XRSLOWN3 SLOWN2 SLOWN3 VSS rsil w=0.5u l=3595.6u
XRSLOWN4 SLOWN3 SLOWN VSS rsil w=0.5u l=3595.6u
XSSLOWNN SLOWN MODEB SUMN VSS sg13_lv_nmos w=21u l=0.13u ng=5 ; 1% of 196k at 38 kOhm um, ss
XSSLOWNP SLOWN MODE SUMN VDDA sg13_lv_pmos w=21u l=0.13u ng=5

* Capacitor bank. The base and seven legs come from scripts/trim_legs.py, which fits
* the trim bench's ratios at fast_cold and slow_hot (make crossings) and places the
* eight codes in equal ratio steps of the effective capacitance over that span. The
* effective capacitance includes the OTA's bandwidth stretch, so run it again
* whenever the OTA changes.

* capacitor bank, P side
XCBP SUMP OUTP cap_cmim w=43.05u l=43.05u
XC1P SUMP LEGP1 cap_cmim w=13.62u l=13.62u
XS1PN LEGP1 TH1 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS1PP LEGP1 THB1 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS1PH LEGP1 TH1 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u
XC2P SUMP LEGP2 cap_cmim w=14.28u l=14.28u
XS2PN LEGP2 TH2 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS2PP LEGP2 THB2 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS2PH LEGP2 TH2 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u
XC3P SUMP LEGP3 cap_cmim w=14.97u l=14.97u
XS3PN LEGP3 TH3 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS3PP LEGP3 THB3 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS3PH LEGP3 TH3 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u
XC4P SUMP LEGP4 cap_cmim w=15.70u l=15.70u
XS4PN LEGP4 TH4 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS4PP LEGP4 THB4 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS4PH LEGP4 TH4 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u
XC5P SUMP LEGP5 cap_cmim w=16.46u l=16.46u
XS5PN LEGP5 TH5 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS5PP LEGP5 THB5 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS5PH LEGP5 TH5 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u
XC6P SUMP LEGP6 cap_cmim w=17.26u l=17.26u
XS6PN LEGP6 TH6 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS6PP LEGP6 THB6 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS6PH LEGP6 TH6 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u
XC7P SUMP LEGP7 cap_cmim w=18.10u l=18.10u
XS7PN LEGP7 TH7 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS7PP LEGP7 THB7 OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS7PH LEGP7 TH7 SUMP VDDA sg13_lv_pmos w=0.5u l=0.13u

* capacitor bank, N side
XCBN SUMN OUTN cap_cmim w=43.05u l=43.05u
XC1N SUMN LEGN1 cap_cmim w=13.62u l=13.62u
XS1NN LEGN1 TH1 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS1NP LEGN1 THB1 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS1NH LEGN1 TH1 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u
XC2N SUMN LEGN2 cap_cmim w=14.28u l=14.28u
XS2NN LEGN2 TH2 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS2NP LEGN2 THB2 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS2NH LEGN2 TH2 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u
XC3N SUMN LEGN3 cap_cmim w=14.97u l=14.97u
XS3NN LEGN3 TH3 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS3NP LEGN3 THB3 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS3NH LEGN3 TH3 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u
XC4N SUMN LEGN4 cap_cmim w=15.70u l=15.70u
XS4NN LEGN4 TH4 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS4NP LEGN4 THB4 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS4NH LEGN4 TH4 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u
XC5N SUMN LEGN5 cap_cmim w=16.46u l=16.46u
XS5NN LEGN5 TH5 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS5NP LEGN5 THB5 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS5NH LEGN5 TH5 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u
XC6N SUMN LEGN6 cap_cmim w=17.26u l=17.26u
XS6NN LEGN6 TH6 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS6NP LEGN6 THB6 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS6NH LEGN6 TH6 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u
XC7N SUMN LEGN7 cap_cmim w=18.10u l=18.10u
XS7NN LEGN7 TH7 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS7NP LEGN7 THB7 OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XS7NH LEGN7 TH7 SUMN VDDA sg13_lv_pmos w=0.5u l=0.13u

* wire estimates
CWSUMP SUMP VSS 30f
CWSUMN SUMN VSS 30f
CWOUTP OUTP VSS 30f
CWOUTN OUTN VSS 30f
.ends int2_open
