.subckt agc_control AGC AGCEN VCAS VKEEP VDUMP NB VDD VSS

* enable
xmenp ENB AGCEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1       $ minimum inverter, AGCEN is a static pin
xmenn ENB AGCEN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1     $ rated length, ENB swings the full supply

* switched tail line
xmnbpass nbe AGCEN NB VSS sg13_hv_nmos w=1u l=0.5u ng=1     $ passes NB at no current, gate a full supply above it
xmnboff nbe ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1       $ holds every NB copy off while AGCEN is low

* pmos line
xmpbfeed pbe nbe VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1    $ about 7 uA, rated length as pbe sits near VDD
xmpbdiode pbe pbe VDD VDD sg13_hv_pmos w=4u l=2u ng=1       $ the PMOS unit, 7 uA, long for matching
xmpboff pbe AGCEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1     $ pulls every PMOS copy fully off while AGCEN is low

* threshold string
* One rppd string fed from a PMOS copy sets the map's two steering thresholds and the two
* clamp levels, so the window follows the map over the corners.
xmstring taph pbe VDD VDD sg13_hv_pmos w=4u l=2u ng=1       $ 7 uA
xrstring3 taph tapkeep VSS rppd w=0.5u l=143u               $ 73 kOhm, high clamp at 2.3 V
xrstring2 tapkeep tapdump VSS rppd w=0.5u l=228u            $ 117 kOhm, keep threshold at 1.8 V
xrstring1 tapdump tapl VSS rppd w=0.5u l=171u               $ 88 kOhm, dump threshold at 1.0 V
xrstring0 tapl VSS VSS rppd w=0.5u l=114u                   $ 58 kOhm, low clamp at 0.4 V

* cascode level buffer
* A two-stage follower copies VCAS to vcasb without drawing current from it. The feedback
* device is a tenth wider than the input device, so vcasb sits a few mV below VCAS and no
* steering gate rises above VCAS through the buffer's own offset.
xmbufin1 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1        $ weak inversion at 3 uA, 40 um2 for a low offset
xmbufin2 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbufin3 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbufin4 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbufin5 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbuffb1 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1        $ a tenth wider than the input device
xmbuffb2 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuffb3 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuffb4 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuffb5 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuftail bt nbe VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1    $ 6.5 uA
xmbufdiode bd bd VDD VDD sg13_hv_pmos w=4u l=2u ng=1        $ mirror diode on the feedback side
xmbufmirror bo1 bd VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xmbufout vcasb bo1 VDD VDD sg13_hv_pmos w=40u l=1u ng=4     $ up to 100 uA with 0.3 V of drop at ss_hot
xmbufoff bo1 AGCEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1    $ holds the output device off while AGCEN is low
xmbufsink vcasb nbe VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ 5 uA floor, the output device never cuts off
xrbufzero bo1 bz VSS rppd w=0.5u l=10u                      $ 5 kOhm, moves the Miller zero into the left half plane
xcbufmiller bz vcasb cap_cmim w=18.5u l=18.5u               $ 0.5 pF
xcbufload vcasb VSS cap_cmim w=26u l=26u                    $ 1 pF, the lines' steps draw charge from here
xmbufbypass vcasb AGCEN VCAS VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ vcasb is VCAS itself while AGCEN is low, at no current

* dump steering
* A PMOS pair, as the dump threshold is too low for an NMOS pair's tail. Below the threshold
* the tail flows into a mirror that sinks five times it from VDUMP.
xmdumptail dumps pbe VDD VDD sg13_hv_pmos w=6u l=2u ng=1    $ 10 uA
xmdumpagc dumpd AGC dumps VDD sg13_hv_pmos w=12u l=2u ng=1  $ transition over about 0.8 V of AGC
xmdumpref VSS tapdump dumps VDD sg13_hv_pmos w=12u l=2u ng=1
xmdumpdiode dumpd dumpd VSS VSS sg13_hv_nmos w=2u l=1u ng=1  $ mirror input
xmdumpsink VDUMP dumpd VSS VSS sg13_hv_nmos w=10u l=1u ng=5  $ 50 uA, five times the tail
xmdumpswitch dtop ENB vcasb VDD sg13_hv_pmos w=4u l=0.5u ng=1    $ opens the path while AGCEN is low
xrdump dtop VDUMP VSS rppd w=0.5u l=39u                    $ 20 kOhm, 1 V below VCAS at 50 uA leaves the dump cascodes off
xmdumpoff VDUMP ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1    $ VDUMP to VSS while AGCEN is low
xcdump VDUMP VSS cap_cmim w=26u l=26u                       $ 1 pF, quiet at RF

* keep steering
* The keep sink is a mirror, because at ff_cold VCAS sits near 1.9 V and VKEEP 0.7 V below
* it, under where an NMOS pair's drain can follow an AGC gate of 2.4 V in saturation.
* Above the keep threshold the pair's tail reaches the mirror and is drawn eight times
* through the keep resistor.
xmkeeptail keeps nbe VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ 6.5 uA
xmkeepagc keepd AGC keeps VSS sg13_hv_nmos w=2.2u l=2u ng=1   $ transition over about 0.8 V of AGC
xmkeepref VDD tapkeep keeps VSS sg13_hv_nmos w=2.2u l=2u ng=1
xmkeeppdiode keepd keepd VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ the PMOS unit, the pair's drain stays above its gate less a threshold
xmkeeppcopy keepn keepd VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xmkeepndiode keepn keepn VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xmkeepsink VKEEP keepn VSS VSS sg13_hv_nmos w=8u l=1u ng=8  $ 52 uA, eight times, saturated down to VKEEP of 0.3 V
xrkeep vcasb VKEEP VSS rppd w=0.5u l=32.6u                 $ 16.7 kOhm, settles in 200 ns with 2.8 pF, 0.87 V at 52 uA puts 0.7 V mid-transition
xckeep VKEEP VSS cap_cmim w=26u l=26u                       $ 1 pF, quiet at RF

* integrator
xcint1 AGC VSS cap_cmim w=70u l=70u                         $ 7.3 pF, under the kit's largest plate
xcint2 AGC VSS cap_cmim w=70u l=70u
xmagcoff AGC ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1      $ AGC to VSS while AGCEN is low, against the detector's 20 uA

* low clamp
* A PMOS pair on the low tap steers its tail toward a mirror below the tap. A small sink
* takes the first two fifths of the tail, so no current reaches AGC inside the window, and
* the mirror then sources fourteen times the excess into AGC.
xmlowtail lows pbe VDD VDD sg13_hv_pmos w=2.4u l=2u ng=1    $ 4 uA
xmlowagc lowd AGC lows VDD sg13_hv_pmos w=20u l=1u ng=2     $ weak inversion, steers within about 0.1 V
xmlowref VSS tapl lows VDD sg13_hv_pmos w=20u l=1u ng=2
xmlowdead lowd nbe VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1     $ about 1.7 uA, two fifths of the tail
xmlowdiode lowd lowd VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmlowcopy lowp lowd VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmlowpdiode lowp lowp VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xmlowout AGC lowp VDD VDD sg13_hv_pmos w=28u l=1u ng=7      $ fourteen times, about 35 uA against the detector's 20 uA

* high clamp
xmhightail highs nbe VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 $ 4 uA
xmhighagc highd AGC highs VSS sg13_hv_nmos w=20u l=1u ng=2   $ weak inversion, steers within about 0.1 V
xmhighref VDD taph highs VSS sg13_hv_nmos w=20u l=1u ng=2
xmhighdead highd pbe VDD VDD sg13_hv_pmos w=1u l=2u ng=1     $ about 1.7 uA, two fifths of the tail
xmhighdiode highd highd VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xmhighcopy highn highd VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xmhighndiode highn highn VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xmhighout AGC highn VSS VSS sg13_hv_nmos w=14u l=1u ng=7    $ fourteen times, about 35 uA against the detector's 20 uA

.ends agc_control
