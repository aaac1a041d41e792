Two dfe_core halves with crossed selects, PRBS7 with one tap of ISI
.include cells/bias.sp
.include cells/ck_buf.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/dfe_core.sp
.include cells/cml2cmos.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* stimulus begin
* written by benches/loop_pattern.py: 150 bits, main 100 mV, h1 130 mV, skew 75 ps
vdatp datp 0 PWL(
+ 0.0p 1.2600 1466.2p 1.2600 1496.2p 1.2600 1778.8p 1.2600 1808.8p 1.2600 2091.2p 1.2600 2121.2p
+ 1.2600 2403.7p 1.2600 2433.8p 1.2600 2716.2p 1.2600 2746.2p 1.2600 3028.8p 1.2600 3058.8p 1.3600
+ 3341.2p 1.3600 3371.2p 1.3900 3653.7p 1.3900 3683.8p 1.2600 3966.3p 1.2600 3996.2p 1.2600 4278.8p
+ 1.2600 4308.8p 1.2600 4591.2p 1.2600 4621.2p 1.2600 4903.8p 1.2600 4933.7p 1.3600 5216.3p 1.3600
+ 5246.2p 1.4900 5528.8p 1.4900 5558.8p 1.3900 5841.3p 1.3900 5871.2p 1.2600 6153.8p 1.2600 6183.7p
+ 1.2600 6466.2p 1.2600 6496.2p 1.2600 6778.8p 1.2600 6808.8p 1.3600 7091.3p 1.3600 7121.2p 1.3900
+ 7403.8p 1.3900 7433.8p 1.3600 7716.2p 1.3600 7746.3p 1.3900 8028.8p 1.3900 8058.8p 1.2600 8341.2p
+ 1.2600 8371.3p 1.2600 8653.8p 1.2600 8683.8p 1.3600 8966.2p 1.3600 8996.2p 1.4900 9278.8p 1.4900
+ 9308.8p 1.4900 9591.2p 1.4900 9621.2p 1.4900 9903.8p 1.4900 9933.8p 1.3900 10216.2p 1.3900 10246.3p
+ 1.2600 10528.8p 1.2600 10558.8p 1.3600 10841.2p 1.3600 10871.2p 1.3900 11153.8p 1.3900 11183.8p
+ 1.2600 11466.2p 1.2600 11496.3p 1.2600 11778.8p 1.2600 11808.8p 1.3600 12091.2p 1.3600 12121.3p
+ 1.3900 12403.8p 1.3900 12433.8p 1.3600 12716.2p 1.3600 12746.2p 1.4900 13028.8p 1.4900 13058.8p
+ 1.3900 13341.2p 1.3900 13371.3p 1.2600 13653.8p 1.2600 13683.8p 1.3600 13966.2p 1.3600 13996.2p
+ 1.4900 14278.8p 1.4900 14308.8p 1.4900 14591.2p 1.4900 14621.3p 1.3900 14903.7p 1.3900 14933.8p
+ 1.3600 15216.2p 1.3600 15246.2p 1.3900 15528.8p 1.3900 15558.8p 1.3600 15841.2p 1.3600 15871.2p
+ 1.3900 16153.8p 1.3900 16183.8p 1.2600 16466.2p 1.2600 16496.2p 1.3600 16778.8p 1.3600 16808.8p
+ 1.4900 17091.2p 1.4900 17121.3p 1.4900 17403.8p 1.4900 17433.8p 1.4900 17716.2p 1.4900 17746.3p
+ 1.4900 18028.8p 1.4900 18058.8p 1.3900 18341.2p 1.3900 18371.2p 1.3600 18653.8p 1.3600 18683.8p
+ 1.3900 18966.2p 1.3900 18996.2p 1.2600 19278.8p 1.2600 19308.8p 1.2600 19591.2p 1.2600 19621.2p
+ 1.2600 19903.8p 1.2600 19933.8p 1.3600 20216.2p 1.3600 20246.2p 1.4900 20528.8p 1.4900 20558.8p
+ 1.4900 20841.2p 1.4900 20871.3p 1.3900 21153.8p 1.3900 21183.8p 1.2600 21466.2p 1.2600 21496.2p
+ 1.2600 21778.8p 1.2600 21808.8p 1.3600 22091.2p 1.3600 22121.2p 1.3900 22403.8p 1.3900 22433.8p
+ 1.2600 22716.2p 1.2600 22746.2p 1.3600 23028.8p 1.3600 23058.8p 1.3900 23341.2p 1.3900 23371.2p
+ 1.2600 23653.8p 1.2600 23683.8p 1.3600 23966.2p 1.3600 23996.3p 1.4900 24278.8p 1.4900 24308.8p
+ 1.3900 24591.3p 1.3900 24621.3p 1.3600 24903.8p 1.3600 24933.8p 1.4900 25216.2p 1.4900 25246.2p
+ 1.3900 25528.8p 1.3900 25558.8p 1.3600 25841.2p 1.3600 25871.2p 1.3900 26153.8p 1.3900 26183.8p
+ 1.3600 26466.2p 1.3600 26496.2p 1.4900 26778.8p 1.4900 26808.8p 1.3900 27091.2p 1.3900 27121.3p
+ 1.3600 27403.8p 1.3600 27433.8p 1.4900 27716.2p 1.4900 27746.3p 1.4900 28028.8p 1.4900 28058.8p
+ 1.4900 28341.2p 1.4900 28371.2p 1.3900 28653.8p 1.3900 28683.8p 1.3600 28966.2p 1.3600 28996.2p
+ 1.4900 29278.8p 1.4900 29308.8p 1.3900 29591.2p 1.3900 29621.2p 1.2600 29903.8p 1.2600 29933.7p
+ 1.2600 30216.3p 1.2600 30246.2p 1.3600 30528.8p 1.3600 30558.7p 1.4900 30841.3p 1.4900 30871.2p
+ 1.3900 31153.8p 1.3900 31183.7p 1.3600 31466.3p 1.3600 31496.2p 1.3900 31778.8p 1.3900 31808.7p
+ 1.2600 32091.3p 1.2600 32121.2p 1.3600 32403.8p 1.3600 32433.7p 1.3900 32716.3p 1.3900 32746.2p
+ 1.3600 33028.8p 1.3600 33058.8p 1.4900 33341.2p 1.4900 33371.2p 1.4900 33653.8p 1.4900 33683.8p
+ 1.3900 33966.2p 1.3900 33996.2p 1.3600 34278.8p 1.3600 34308.8p 1.4900 34591.2p 1.4900 34621.2p
+ 1.4900 34903.8p 1.4900 34933.8p 1.3900 35216.2p 1.3900 35246.2p 1.2600 35528.8p 1.2600 35558.8p
+ 1.3600 35841.2p 1.3600 35871.2p 1.4900 36153.8p 1.4900 36183.8p 1.3900 36466.3p 1.3900 36496.2p
+ 1.2600 36778.8p 1.2600 36808.7p 1.3600 37091.3p 1.3600 37121.2p 1.3900 37403.8p 1.3900 37433.7p
+ 1.3600 37716.3p 1.3600 37746.2p 1.3900 38028.8p 1.3900 38058.8p 1.3600 38341.3p 1.3600 38371.2p
+ 1.3900 38653.8p 1.3900 38683.8p 1.3600 38966.3p 1.3600 38996.2p 1.4900 39278.8p 1.4900 39308.8p
+ 1.4900 39591.3p 1.4900 39621.2p 1.4900 39903.8p 1.4900 39933.8p 1.4900 40216.2p 1.4900 40246.2p
+ 1.4900 40528.8p 1.4900 40558.8p 1.4900 40841.2p 1.4900 40871.2p 1.3900 41153.8p 1.3900 41183.8p
+ 1.2600 41466.2p 1.2600 41496.2p 1.2600 41778.8p 1.2600 41808.8p 1.2600 42091.2p 1.2600 42121.2p
+ 1.2600 42403.8p 1.2600 42433.8p 1.2600 42716.3p 1.2600 42746.2p 1.3600 43028.8p 1.3600 43058.7p
+ 1.3900 43341.3p 1.3900 43371.2p 1.2600 43653.8p 1.2600 43683.7p 1.2600 43966.3p 1.2600 43996.2p
+ 1.2600 44278.8p 1.2600 44308.7p 1.2600 44591.3p 1.2600 44621.2p 1.3600 44903.8p 1.3600 44933.8p
+ 1.4900 45216.3p 1.4900 45246.2p 1.3900 45528.8p 1.3900 45558.8p 1.2600 45841.3p 1.2600 45871.2p
+ 1.2600 46153.8p 1.2600 46183.8p 1.2600 46466.2p 1.2600 46496.2p 1.3600 46778.8p 1.3600 46808.8p
+ 1.3900 47091.2p 1.3900 47121.2p 1.3600 47403.8p 1.3600 47433.8p 1.3900 47716.2p 1.3900 47746.2p
+ 1.2600)
vdatn datn 0 PWL(
+ 0.0p 1.4900 1466.2p 1.4900 1496.2p 1.4900 1778.8p 1.4900 1808.8p 1.4900 2091.2p 1.4900 2121.2p
+ 1.4900 2403.7p 1.4900 2433.8p 1.4900 2716.2p 1.4900 2746.2p 1.4900 3028.8p 1.4900 3058.8p 1.3900
+ 3341.2p 1.3900 3371.2p 1.3600 3653.7p 1.3600 3683.8p 1.4900 3966.3p 1.4900 3996.2p 1.4900 4278.8p
+ 1.4900 4308.8p 1.4900 4591.2p 1.4900 4621.2p 1.4900 4903.8p 1.4900 4933.7p 1.3900 5216.3p 1.3900
+ 5246.2p 1.2600 5528.8p 1.2600 5558.8p 1.3600 5841.3p 1.3600 5871.2p 1.4900 6153.8p 1.4900 6183.7p
+ 1.4900 6466.2p 1.4900 6496.2p 1.4900 6778.8p 1.4900 6808.8p 1.3900 7091.3p 1.3900 7121.2p 1.3600
+ 7403.8p 1.3600 7433.8p 1.3900 7716.2p 1.3900 7746.3p 1.3600 8028.8p 1.3600 8058.8p 1.4900 8341.2p
+ 1.4900 8371.3p 1.4900 8653.8p 1.4900 8683.8p 1.3900 8966.2p 1.3900 8996.2p 1.2600 9278.8p 1.2600
+ 9308.8p 1.2600 9591.2p 1.2600 9621.2p 1.2600 9903.8p 1.2600 9933.8p 1.3600 10216.2p 1.3600 10246.3p
+ 1.4900 10528.8p 1.4900 10558.8p 1.3900 10841.2p 1.3900 10871.2p 1.3600 11153.8p 1.3600 11183.8p
+ 1.4900 11466.2p 1.4900 11496.3p 1.4900 11778.8p 1.4900 11808.8p 1.3900 12091.2p 1.3900 12121.3p
+ 1.3600 12403.8p 1.3600 12433.8p 1.3900 12716.2p 1.3900 12746.2p 1.2600 13028.8p 1.2600 13058.8p
+ 1.3600 13341.2p 1.3600 13371.3p 1.4900 13653.8p 1.4900 13683.8p 1.3900 13966.2p 1.3900 13996.2p
+ 1.2600 14278.8p 1.2600 14308.8p 1.2600 14591.2p 1.2600 14621.3p 1.3600 14903.7p 1.3600 14933.8p
+ 1.3900 15216.2p 1.3900 15246.2p 1.3600 15528.8p 1.3600 15558.8p 1.3900 15841.2p 1.3900 15871.2p
+ 1.3600 16153.8p 1.3600 16183.8p 1.4900 16466.2p 1.4900 16496.2p 1.3900 16778.8p 1.3900 16808.8p
+ 1.2600 17091.2p 1.2600 17121.3p 1.2600 17403.8p 1.2600 17433.8p 1.2600 17716.2p 1.2600 17746.3p
+ 1.2600 18028.8p 1.2600 18058.8p 1.3600 18341.2p 1.3600 18371.2p 1.3900 18653.8p 1.3900 18683.8p
+ 1.3600 18966.2p 1.3600 18996.2p 1.4900 19278.8p 1.4900 19308.8p 1.4900 19591.2p 1.4900 19621.2p
+ 1.4900 19903.8p 1.4900 19933.8p 1.3900 20216.2p 1.3900 20246.2p 1.2600 20528.8p 1.2600 20558.8p
+ 1.2600 20841.2p 1.2600 20871.3p 1.3600 21153.8p 1.3600 21183.8p 1.4900 21466.2p 1.4900 21496.2p
+ 1.4900 21778.8p 1.4900 21808.8p 1.3900 22091.2p 1.3900 22121.2p 1.3600 22403.8p 1.3600 22433.8p
+ 1.4900 22716.2p 1.4900 22746.2p 1.3900 23028.8p 1.3900 23058.8p 1.3600 23341.2p 1.3600 23371.2p
+ 1.4900 23653.8p 1.4900 23683.8p 1.3900 23966.2p 1.3900 23996.3p 1.2600 24278.8p 1.2600 24308.8p
+ 1.3600 24591.3p 1.3600 24621.3p 1.3900 24903.8p 1.3900 24933.8p 1.2600 25216.2p 1.2600 25246.2p
+ 1.3600 25528.8p 1.3600 25558.8p 1.3900 25841.2p 1.3900 25871.2p 1.3600 26153.8p 1.3600 26183.8p
+ 1.3900 26466.2p 1.3900 26496.2p 1.2600 26778.8p 1.2600 26808.8p 1.3600 27091.2p 1.3600 27121.3p
+ 1.3900 27403.8p 1.3900 27433.8p 1.2600 27716.2p 1.2600 27746.3p 1.2600 28028.8p 1.2600 28058.8p
+ 1.2600 28341.2p 1.2600 28371.2p 1.3600 28653.8p 1.3600 28683.8p 1.3900 28966.2p 1.3900 28996.2p
+ 1.2600 29278.8p 1.2600 29308.8p 1.3600 29591.2p 1.3600 29621.2p 1.4900 29903.8p 1.4900 29933.7p
+ 1.4900 30216.3p 1.4900 30246.2p 1.3900 30528.8p 1.3900 30558.7p 1.2600 30841.3p 1.2600 30871.2p
+ 1.3600 31153.8p 1.3600 31183.7p 1.3900 31466.3p 1.3900 31496.2p 1.3600 31778.8p 1.3600 31808.7p
+ 1.4900 32091.3p 1.4900 32121.2p 1.3900 32403.8p 1.3900 32433.7p 1.3600 32716.3p 1.3600 32746.2p
+ 1.3900 33028.8p 1.3900 33058.8p 1.2600 33341.2p 1.2600 33371.2p 1.2600 33653.8p 1.2600 33683.8p
+ 1.3600 33966.2p 1.3600 33996.2p 1.3900 34278.8p 1.3900 34308.8p 1.2600 34591.2p 1.2600 34621.2p
+ 1.2600 34903.8p 1.2600 34933.8p 1.3600 35216.2p 1.3600 35246.2p 1.4900 35528.8p 1.4900 35558.8p
+ 1.3900 35841.2p 1.3900 35871.2p 1.2600 36153.8p 1.2600 36183.8p 1.3600 36466.3p 1.3600 36496.2p
+ 1.4900 36778.8p 1.4900 36808.7p 1.3900 37091.3p 1.3900 37121.2p 1.3600 37403.8p 1.3600 37433.7p
+ 1.3900 37716.3p 1.3900 37746.2p 1.3600 38028.8p 1.3600 38058.8p 1.3900 38341.3p 1.3900 38371.2p
+ 1.3600 38653.8p 1.3600 38683.8p 1.3900 38966.3p 1.3900 38996.2p 1.2600 39278.8p 1.2600 39308.8p
+ 1.2600 39591.3p 1.2600 39621.2p 1.2600 39903.8p 1.2600 39933.8p 1.2600 40216.2p 1.2600 40246.2p
+ 1.2600 40528.8p 1.2600 40558.8p 1.2600 40841.2p 1.2600 40871.2p 1.3600 41153.8p 1.3600 41183.8p
+ 1.4900 41466.2p 1.4900 41496.2p 1.4900 41778.8p 1.4900 41808.8p 1.4900 42091.2p 1.4900 42121.2p
+ 1.4900 42403.8p 1.4900 42433.8p 1.4900 42716.3p 1.4900 42746.2p 1.3900 43028.8p 1.3900 43058.7p
+ 1.3600 43341.3p 1.3600 43371.2p 1.4900 43653.8p 1.4900 43683.7p 1.4900 43966.3p 1.4900 43996.2p
+ 1.4900 44278.8p 1.4900 44308.7p 1.4900 44591.3p 1.4900 44621.2p 1.3900 44903.8p 1.3900 44933.8p
+ 1.2600 45216.3p 1.2600 45246.2p 1.3600 45528.8p 1.3600 45558.8p 1.4900 45841.3p 1.4900 45871.2p
+ 1.4900 46153.8p 1.4900 46183.8p 1.4900 46466.2p 1.4900 46496.2p 1.3900 46778.8p 1.3900 46808.8p
+ 1.3600 47091.2p 1.3600 47121.2p 1.3900 47403.8p 1.3900 47433.8p 1.3600 47716.2p 1.3600 47746.2p
+ 1.4900)
vclkp bckp 0 PWL(
+ 0.0p 0.0000 15.0p 0.4000 297.5p 0.4000 327.5p -0.4000 610.0p -0.4000 640.0p 0.4000 922.5p 0.4000
+ 952.5p -0.4000 1235.0p -0.4000 1265.0p 0.4000 1547.5p 0.4000 1577.5p -0.4000 1860.0p -0.4000
+ 1890.0p 0.4000 2172.5p 0.4000 2202.5p -0.4000 2485.0p -0.4000 2515.0p 0.4000 2797.5p 0.4000 2827.5p
+ -0.4000 3110.0p -0.4000 3140.0p 0.4000 3422.5p 0.4000 3452.5p -0.4000 3735.0p -0.4000 3765.0p
+ 0.4000 4047.5p 0.4000 4077.5p -0.4000 4360.0p -0.4000 4390.0p 0.4000 4672.5p 0.4000 4702.5p -0.4000
+ 4985.0p -0.4000 5015.0p 0.4000 5297.5p 0.4000 5327.5p -0.4000 5610.0p -0.4000 5640.0p 0.4000
+ 5922.5p 0.4000 5952.5p -0.4000 6235.0p -0.4000 6265.0p 0.4000 6547.5p 0.4000 6577.5p -0.4000
+ 6860.0p -0.4000 6890.0p 0.4000 7172.5p 0.4000 7202.5p -0.4000 7485.0p -0.4000 7515.0p 0.4000
+ 7797.5p 0.4000 7827.5p -0.4000 8110.0p -0.4000 8140.0p 0.4000 8422.5p 0.4000 8452.5p -0.4000
+ 8735.0p -0.4000 8765.0p 0.4000 9047.5p 0.4000 9077.5p -0.4000 9360.0p -0.4000 9390.0p 0.4000
+ 9672.5p 0.4000 9702.5p -0.4000 9985.0p -0.4000 10015.0p 0.4000 10297.5p 0.4000 10327.5p -0.4000
+ 10610.0p -0.4000 10640.0p 0.4000 10922.5p 0.4000 10952.5p -0.4000 11235.0p -0.4000 11265.0p 0.4000
+ 11547.5p 0.4000 11577.5p -0.4000 11860.0p -0.4000 11890.0p 0.4000 12172.5p 0.4000 12202.5p -0.4000
+ 12485.0p -0.4000 12515.0p 0.4000 12797.5p 0.4000 12827.5p -0.4000 13110.0p -0.4000 13140.0p 0.4000
+ 13422.5p 0.4000 13452.5p -0.4000 13735.0p -0.4000 13765.0p 0.4000 14047.5p 0.4000 14077.5p -0.4000
+ 14360.0p -0.4000 14390.0p 0.4000 14672.5p 0.4000 14702.5p -0.4000 14985.0p -0.4000 15015.0p 0.4000
+ 15297.5p 0.4000 15327.5p -0.4000 15610.0p -0.4000 15640.0p 0.4000 15922.5p 0.4000 15952.5p -0.4000
+ 16235.0p -0.4000 16265.0p 0.4000 16547.5p 0.4000 16577.5p -0.4000 16860.0p -0.4000 16890.0p 0.4000
+ 17172.5p 0.4000 17202.5p -0.4000 17485.0p -0.4000 17515.0p 0.4000 17797.5p 0.4000 17827.5p -0.4000
+ 18110.0p -0.4000 18140.0p 0.4000 18422.5p 0.4000 18452.5p -0.4000 18735.0p -0.4000 18765.0p 0.4000
+ 19047.5p 0.4000 19077.5p -0.4000 19360.0p -0.4000 19390.0p 0.4000 19672.5p 0.4000 19702.5p -0.4000
+ 19985.0p -0.4000 20015.0p 0.4000 20297.5p 0.4000 20327.5p -0.4000 20610.0p -0.4000 20640.0p 0.4000
+ 20922.5p 0.4000 20952.5p -0.4000 21235.0p -0.4000 21265.0p 0.4000 21547.5p 0.4000 21577.5p -0.4000
+ 21860.0p -0.4000 21890.0p 0.4000 22172.5p 0.4000 22202.5p -0.4000 22485.0p -0.4000 22515.0p 0.4000
+ 22797.5p 0.4000 22827.5p -0.4000 23110.0p -0.4000 23140.0p 0.4000 23422.5p 0.4000 23452.5p -0.4000
+ 23735.0p -0.4000 23765.0p 0.4000 24047.5p 0.4000 24077.5p -0.4000 24360.0p -0.4000 24390.0p 0.4000
+ 24672.5p 0.4000 24702.5p -0.4000 24985.0p -0.4000 25015.0p 0.4000 25297.5p 0.4000 25327.5p -0.4000
+ 25610.0p -0.4000 25640.0p 0.4000 25922.5p 0.4000 25952.5p -0.4000 26235.0p -0.4000 26265.0p 0.4000
+ 26547.5p 0.4000 26577.5p -0.4000 26860.0p -0.4000 26890.0p 0.4000 27172.5p 0.4000 27202.5p -0.4000
+ 27485.0p -0.4000 27515.0p 0.4000 27797.5p 0.4000 27827.5p -0.4000 28110.0p -0.4000 28140.0p 0.4000
+ 28422.5p 0.4000 28452.5p -0.4000 28735.0p -0.4000 28765.0p 0.4000 29047.5p 0.4000 29077.5p -0.4000
+ 29360.0p -0.4000 29390.0p 0.4000 29672.5p 0.4000 29702.5p -0.4000 29985.0p -0.4000 30015.0p 0.4000
+ 30297.5p 0.4000 30327.5p -0.4000 30610.0p -0.4000 30640.0p 0.4000 30922.5p 0.4000 30952.5p -0.4000
+ 31235.0p -0.4000 31265.0p 0.4000 31547.5p 0.4000 31577.5p -0.4000 31860.0p -0.4000 31890.0p 0.4000
+ 32172.5p 0.4000 32202.5p -0.4000 32485.0p -0.4000 32515.0p 0.4000 32797.5p 0.4000 32827.5p -0.4000
+ 33110.0p -0.4000 33140.0p 0.4000 33422.5p 0.4000 33452.5p -0.4000 33735.0p -0.4000 33765.0p 0.4000
+ 34047.5p 0.4000 34077.5p -0.4000 34360.0p -0.4000 34390.0p 0.4000 34672.5p 0.4000 34702.5p -0.4000
+ 34985.0p -0.4000 35015.0p 0.4000 35297.5p 0.4000 35327.5p -0.4000 35610.0p -0.4000 35640.0p 0.4000
+ 35922.5p 0.4000 35952.5p -0.4000 36235.0p -0.4000 36265.0p 0.4000 36547.5p 0.4000 36577.5p -0.4000
+ 36860.0p -0.4000 36890.0p 0.4000 37172.5p 0.4000 37202.5p -0.4000 37485.0p -0.4000 37515.0p 0.4000
+ 37797.5p 0.4000 37827.5p -0.4000 38110.0p -0.4000 38140.0p 0.4000 38422.5p 0.4000 38452.5p -0.4000
+ 38735.0p -0.4000 38765.0p 0.4000 39047.5p 0.4000 39077.5p -0.4000 39360.0p -0.4000 39390.0p 0.4000
+ 39672.5p 0.4000 39702.5p -0.4000 39985.0p -0.4000 40015.0p 0.4000 40297.5p 0.4000 40327.5p -0.4000
+ 40610.0p -0.4000 40640.0p 0.4000 40922.5p 0.4000 40952.5p -0.4000 41235.0p -0.4000 41265.0p 0.4000
+ 41547.5p 0.4000 41577.5p -0.4000 41860.0p -0.4000 41890.0p 0.4000 42172.5p 0.4000 42202.5p -0.4000
+ 42485.0p -0.4000 42515.0p 0.4000 42797.5p 0.4000 42827.5p -0.4000 43110.0p -0.4000 43140.0p 0.4000
+ 43422.5p 0.4000 43452.5p -0.4000 43735.0p -0.4000 43765.0p 0.4000 44047.5p 0.4000 44077.5p -0.4000
+ 44360.0p -0.4000 44390.0p 0.4000 44672.5p 0.4000 44702.5p -0.4000 44985.0p -0.4000 45015.0p 0.4000
+ 45297.5p 0.4000 45327.5p -0.4000 45610.0p -0.4000 45640.0p 0.4000 45922.5p 0.4000 45952.5p -0.4000
+ 46235.0p -0.4000 46265.0p 0.4000 46547.5p 0.4000 46577.5p -0.4000 46860.0p -0.4000 46890.0p 0.4000
+ 47172.5p 0.4000 47202.5p -0.4000 47485.0p -0.4000 47515.0p 0.4000 47797.5p 0.4000 47827.5p -0.4000
+ 48110.0p -0.4000 48140.0p 0.4000 48422.5p 0.4000 48452.5p -0.4000 48735.0p -0.4000 48765.0p 0.4000)
vclkn bckn 0 PWL(
+ 0.0p -0.0000 15.0p -0.4000 297.5p -0.4000 327.5p 0.4000 610.0p 0.4000 640.0p -0.4000 922.5p -0.4000
+ 952.5p 0.4000 1235.0p 0.4000 1265.0p -0.4000 1547.5p -0.4000 1577.5p 0.4000 1860.0p 0.4000 1890.0p
+ -0.4000 2172.5p -0.4000 2202.5p 0.4000 2485.0p 0.4000 2515.0p -0.4000 2797.5p -0.4000 2827.5p
+ 0.4000 3110.0p 0.4000 3140.0p -0.4000 3422.5p -0.4000 3452.5p 0.4000 3735.0p 0.4000 3765.0p -0.4000
+ 4047.5p -0.4000 4077.5p 0.4000 4360.0p 0.4000 4390.0p -0.4000 4672.5p -0.4000 4702.5p 0.4000
+ 4985.0p 0.4000 5015.0p -0.4000 5297.5p -0.4000 5327.5p 0.4000 5610.0p 0.4000 5640.0p -0.4000
+ 5922.5p -0.4000 5952.5p 0.4000 6235.0p 0.4000 6265.0p -0.4000 6547.5p -0.4000 6577.5p 0.4000
+ 6860.0p 0.4000 6890.0p -0.4000 7172.5p -0.4000 7202.5p 0.4000 7485.0p 0.4000 7515.0p -0.4000
+ 7797.5p -0.4000 7827.5p 0.4000 8110.0p 0.4000 8140.0p -0.4000 8422.5p -0.4000 8452.5p 0.4000
+ 8735.0p 0.4000 8765.0p -0.4000 9047.5p -0.4000 9077.5p 0.4000 9360.0p 0.4000 9390.0p -0.4000
+ 9672.5p -0.4000 9702.5p 0.4000 9985.0p 0.4000 10015.0p -0.4000 10297.5p -0.4000 10327.5p 0.4000
+ 10610.0p 0.4000 10640.0p -0.4000 10922.5p -0.4000 10952.5p 0.4000 11235.0p 0.4000 11265.0p -0.4000
+ 11547.5p -0.4000 11577.5p 0.4000 11860.0p 0.4000 11890.0p -0.4000 12172.5p -0.4000 12202.5p 0.4000
+ 12485.0p 0.4000 12515.0p -0.4000 12797.5p -0.4000 12827.5p 0.4000 13110.0p 0.4000 13140.0p -0.4000
+ 13422.5p -0.4000 13452.5p 0.4000 13735.0p 0.4000 13765.0p -0.4000 14047.5p -0.4000 14077.5p 0.4000
+ 14360.0p 0.4000 14390.0p -0.4000 14672.5p -0.4000 14702.5p 0.4000 14985.0p 0.4000 15015.0p -0.4000
+ 15297.5p -0.4000 15327.5p 0.4000 15610.0p 0.4000 15640.0p -0.4000 15922.5p -0.4000 15952.5p 0.4000
+ 16235.0p 0.4000 16265.0p -0.4000 16547.5p -0.4000 16577.5p 0.4000 16860.0p 0.4000 16890.0p -0.4000
+ 17172.5p -0.4000 17202.5p 0.4000 17485.0p 0.4000 17515.0p -0.4000 17797.5p -0.4000 17827.5p 0.4000
+ 18110.0p 0.4000 18140.0p -0.4000 18422.5p -0.4000 18452.5p 0.4000 18735.0p 0.4000 18765.0p -0.4000
+ 19047.5p -0.4000 19077.5p 0.4000 19360.0p 0.4000 19390.0p -0.4000 19672.5p -0.4000 19702.5p 0.4000
+ 19985.0p 0.4000 20015.0p -0.4000 20297.5p -0.4000 20327.5p 0.4000 20610.0p 0.4000 20640.0p -0.4000
+ 20922.5p -0.4000 20952.5p 0.4000 21235.0p 0.4000 21265.0p -0.4000 21547.5p -0.4000 21577.5p 0.4000
+ 21860.0p 0.4000 21890.0p -0.4000 22172.5p -0.4000 22202.5p 0.4000 22485.0p 0.4000 22515.0p -0.4000
+ 22797.5p -0.4000 22827.5p 0.4000 23110.0p 0.4000 23140.0p -0.4000 23422.5p -0.4000 23452.5p 0.4000
+ 23735.0p 0.4000 23765.0p -0.4000 24047.5p -0.4000 24077.5p 0.4000 24360.0p 0.4000 24390.0p -0.4000
+ 24672.5p -0.4000 24702.5p 0.4000 24985.0p 0.4000 25015.0p -0.4000 25297.5p -0.4000 25327.5p 0.4000
+ 25610.0p 0.4000 25640.0p -0.4000 25922.5p -0.4000 25952.5p 0.4000 26235.0p 0.4000 26265.0p -0.4000
+ 26547.5p -0.4000 26577.5p 0.4000 26860.0p 0.4000 26890.0p -0.4000 27172.5p -0.4000 27202.5p 0.4000
+ 27485.0p 0.4000 27515.0p -0.4000 27797.5p -0.4000 27827.5p 0.4000 28110.0p 0.4000 28140.0p -0.4000
+ 28422.5p -0.4000 28452.5p 0.4000 28735.0p 0.4000 28765.0p -0.4000 29047.5p -0.4000 29077.5p 0.4000
+ 29360.0p 0.4000 29390.0p -0.4000 29672.5p -0.4000 29702.5p 0.4000 29985.0p 0.4000 30015.0p -0.4000
+ 30297.5p -0.4000 30327.5p 0.4000 30610.0p 0.4000 30640.0p -0.4000 30922.5p -0.4000 30952.5p 0.4000
+ 31235.0p 0.4000 31265.0p -0.4000 31547.5p -0.4000 31577.5p 0.4000 31860.0p 0.4000 31890.0p -0.4000
+ 32172.5p -0.4000 32202.5p 0.4000 32485.0p 0.4000 32515.0p -0.4000 32797.5p -0.4000 32827.5p 0.4000
+ 33110.0p 0.4000 33140.0p -0.4000 33422.5p -0.4000 33452.5p 0.4000 33735.0p 0.4000 33765.0p -0.4000
+ 34047.5p -0.4000 34077.5p 0.4000 34360.0p 0.4000 34390.0p -0.4000 34672.5p -0.4000 34702.5p 0.4000
+ 34985.0p 0.4000 35015.0p -0.4000 35297.5p -0.4000 35327.5p 0.4000 35610.0p 0.4000 35640.0p -0.4000
+ 35922.5p -0.4000 35952.5p 0.4000 36235.0p 0.4000 36265.0p -0.4000 36547.5p -0.4000 36577.5p 0.4000
+ 36860.0p 0.4000 36890.0p -0.4000 37172.5p -0.4000 37202.5p 0.4000 37485.0p 0.4000 37515.0p -0.4000
+ 37797.5p -0.4000 37827.5p 0.4000 38110.0p 0.4000 38140.0p -0.4000 38422.5p -0.4000 38452.5p 0.4000
+ 38735.0p 0.4000 38765.0p -0.4000 39047.5p -0.4000 39077.5p 0.4000 39360.0p 0.4000 39390.0p -0.4000
+ 39672.5p -0.4000 39702.5p 0.4000 39985.0p 0.4000 40015.0p -0.4000 40297.5p -0.4000 40327.5p 0.4000
+ 40610.0p 0.4000 40640.0p -0.4000 40922.5p -0.4000 40952.5p 0.4000 41235.0p 0.4000 41265.0p -0.4000
+ 41547.5p -0.4000 41577.5p 0.4000 41860.0p 0.4000 41890.0p -0.4000 42172.5p -0.4000 42202.5p 0.4000
+ 42485.0p 0.4000 42515.0p -0.4000 42797.5p -0.4000 42827.5p 0.4000 43110.0p 0.4000 43140.0p -0.4000
+ 43422.5p -0.4000 43452.5p 0.4000 43735.0p 0.4000 43765.0p -0.4000 44047.5p -0.4000 44077.5p 0.4000
+ 44360.0p 0.4000 44390.0p -0.4000 44672.5p -0.4000 44702.5p 0.4000 44985.0p 0.4000 45015.0p -0.4000
+ 45297.5p -0.4000 45327.5p 0.4000 45610.0p 0.4000 45640.0p -0.4000 45922.5p -0.4000 45952.5p 0.4000
+ 46235.0p 0.4000 46265.0p -0.4000 46547.5p -0.4000 46577.5p 0.4000 46860.0p 0.4000 46890.0p -0.4000
+ 47172.5p -0.4000 47202.5p 0.4000 47485.0p 0.4000 47515.0p -0.4000 47797.5p -0.4000 47827.5p 0.4000
+ 48110.0p 0.4000 48140.0p -0.4000 48422.5p -0.4000 48452.5p 0.4000 48735.0p 0.4000 48765.0p -0.4000)
* stimulus end

* bench clock, 800 mVppd into 100 Ohm, 50 Ohm per side, AC coupled
rclkp bckp ckrp 50
rclkn bckn ckrn 50
cclkp ckrp ckp 100n
cclkn ckrn ckn 100n
xckbuf ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd 0 ck_buf

* data, 170 Ohm per side like the CTLE load
rdatp datp inp 170
rdatn datn inn 170

* halves
* The odd half gets the clock swapped, and each half selects on the other's decision.
xeven inp inn cke_p cke_n dop don dep den l1ep l1en l2ep l2en vbn vdd 0 dfe_core
xodd inp inn cko_n cko_p dep den dop don l1op l1on l2op l2on vbn vdd 0 dfe_core

* DAC codes
* Offsets at zero, h1 at code 28 of 31, which the dac bench puts at 104 mV (ff) to 140 mV
* (ss_lowr), about halfway between the 30 and 230 mV levels after a 1.
vhigh high 0 {vdd}
rh1_0 h1_0 0 1k
rh1_1 h1_1 0 1k
rh1_2 h1_2 high 1k
rh1_3 h1_3 high 1k
rh1_4 h1_4 high 1k

* DACs
* Each DAC gets its latch's clock, which is the core clock swapped.
xdac1e l1ep l1en l1ep l1en cke_n cke_p 0 0 0 0 0 0 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd 0 latch_dac
xdac2e l2ep l2en l2en l2ep cke_n cke_p 0 0 0 0 0 0 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd 0 latch_dac
xdac1o l1op l1on l1op l1on cko_p cko_n 0 0 0 0 0 0 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd 0 latch_dac
xdac2o l2op l2on l2on l2op cko_p cko_n 0 0 0 0 0 0 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd 0 latch_dac

* odd alignment latch
xalign dop don cke_p cke_n alp aln vbn vdd 0 cml_latch

* converters
xconveven dep den evenout vdd 0 cml2cmos
xconvodd alp aln oddout vdd 0 cml2cmos
xconvclock cko_n cko_p clockout vdd 0 cml2cmos

* lane routes
cw_inp inp 0 30f $ wire estimate, as rx_lane
cw_inn inn 0 30f $ wire estimate
cw_cke_p cke_p 0 20f $ wire estimate, clock spine
cw_cke_n cke_n 0 20f $ wire estimate
cw_cko_p cko_p 0 20f $ wire estimate
cw_cko_n cko_n 0 20f $ wire estimate
cw_dep dep 0 10f $ wire estimate, to the odd select
cw_den den 0 10f $ wire estimate
cw_dop dop 0 10f $ wire estimate
cw_don don 0 10f $ wire estimate
cw_clockout clockout 0 15f $ wire estimate, to both deserialisers

* KLU factors this deck's matrix several times faster than the default solver
.option klu

.control
set num_threads=1
* expected begin
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0
let ui = 3.1250e-10
let start = 1.2500e-09
let nbits = 150
* expected end
let fewest = 127
let tstop = start + (nbits + 2) * ui
set stop = "$&tstop"
tran 1p $stop 0 5p

* waveforms on a 1 ps grid
let bench_clock = v(bckp) - v(bckn)
let even_clock = v(cke_p) - v(cke_n)
let even_decision = v(dep) - v(den)
let odd_decision = v(dop) - v(don)
let even_l1 = v(l1ep) - v(l1en)
let even_l2 = v(l2ep) - v(l2en)
let odd_l1 = v(l1op) - v(l1on)
let odd_l2 = v(l2op) - v(l2on)
let even_mux = v(xeven.mp) - v(xeven.mn)
let odd_mux = v(xodd.mp) - v(xodd.mn)
linearize bench_clock even_clock even_decision odd_decision even_l1 even_l2 odd_l1 odd_l2 even_mux odd_mux
let points = length(even_decision)

* clock
meas tran tbench when bench_clock=0 rise=1 td=4.9n
set after = "$&tbench"
meas tran tlatch when even_clock=0 rise=1 td=$after
let delay = tlatch - tbench
meas tran ck_pp pp even_clock from=5n to=$stop

* decisions and loop timing
* Bit n is decided by the speculative latches of its half from the clock edge t0 and
* read from the retiming latch one and a half UI later. Each stage is timed where its
* output last reaches 250 mV toward the expected bit; the retiming output has to get
* there before it holds, so that crossing stands for the latch's set-up. The crossings
* are found on the grid, because a measure with no crossing would void the run.
let step = 1e-12
let errors = 0
let compared = 0
let ck2q = -1e-9
let muxd = -1e-9
let loopd = -1e-9
let n = 10
while n < nbits
  let t0 = start + n * ui + delay
  let i0 = floor(t0 / step)
  let ihalf = floor(ui / step / 2)
  let iui = floor(ui / step)
  if (n - 2 * floor(n / 2)) eq 0
    set half = even
  else
    set half = odd
  end
  if expected[n - 1] eq 1
    set spec = l1
  else
    set spec = l2
  end
  let decision = {$half}_decision
  let latch = {$half}_{$spec}
  let mux = {$half}_mux

  if i0 + iui + ihalf lt points
    let vdec = decision[i0 + iui + ihalf]
    if (vdec gt 0) ne expected[n]
      let errors = errors + 1
    end
    let compared = compared + 1

    let sign = 2 * expected[n] - 1
    let first = i0 - ihalf
    let last = i0 + iui
    let index = vector(last - first) + first
    let level = sign * latch[first, last] - 0.25
    let flip = (level[0, last - first - 1] * level[1, last - first]) lt 0
    let tl = vecmax(flip * index) * step
    let level = sign * mux[first, last] - 0.25
    let flip = (level[0, last - first - 1] * level[1, last - first]) lt 0
    let tm = vecmax(flip * index) * step
    let level = sign * decision[first, last] - 0.25
    let flip = (level[0, last - first - 1] * level[1, last - first]) lt 0
    let td = vecmax(flip * index) * step

    if tl gt 0
      let ck2q = max(ck2q, tl - t0)
    end
    if (tm gt 0) and (tl gt 0)
      let muxd = max(muxd, tm - tl)
    end
    if td gt 0
      let loopd = max(loopd, td - t0)
    end
  end
  let n = n + 1
end

* A short run compares too few bits, and then errors is not printed, so the row fails.
let clock_delay_ps = delay * 1e12
let spec_ck2q_ps = ck2q * 1e12
let mux_delay_ps = muxd * 1e12
let delay_ps = loopd * 1e12
let setup_slack_ps = (ui - loopd) * 1e12
echo "compared_bits = $&compared"
if compared ge fewest
  echo "errors = $&errors"
else
  echo "loop: $&compared bits compared, fewer than $&fewest"
end
echo "clock_delay_ps = $&clock_delay_ps"
echo "latch_clock_vppd = $&ck_pp"
echo "spec_ck2q_ps = $&spec_ck2q_ps"
echo "mux_delay_ps = $&mux_delay_ps"
if loopd gt 0
  echo "delay_ps = $&delay_ps"
  echo "setup_slack_ps = $&setup_slack_ps"
else
  echo "loop: no retiming output crossed 250 mV"
end
.endc
.end
