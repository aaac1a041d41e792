Two dfe_core halves with crossed selects, PRBS7 with one tap of ISI
.include cells/bias.sp
.include cells/ck_buf.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp
.include cells/dfe_core.sp
.include cells/cml2cmos.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* stimulus begin
* written by benches/loop_pattern.py: 150 bits, main 150 mV, h1 100 mV, skew 75 ps
vdatp datp 0 PWL(
+ 0.0p 1.2500 1466.2p 1.2500 1496.2p 1.2500 1778.8p 1.2500 1808.8p 1.2500 2091.2p 1.2500 2121.2p
+ 1.2500 2403.7p 1.2500 2433.8p 1.2500 2716.2p 1.2500 2746.2p 1.2500 3028.8p 1.2500 3058.8p 1.4000
+ 3341.2p 1.4000 3371.2p 1.3500 3653.7p 1.3500 3683.8p 1.2500 3966.3p 1.2500 3996.2p 1.2500 4278.8p
+ 1.2500 4308.8p 1.2500 4591.2p 1.2500 4621.2p 1.2500 4903.8p 1.2500 4933.7p 1.4000 5216.3p 1.4000
+ 5246.2p 1.5000 5528.8p 1.5000 5558.8p 1.3500 5841.3p 1.3500 5871.2p 1.2500 6153.8p 1.2500 6183.7p
+ 1.2500 6466.2p 1.2500 6496.2p 1.2500 6778.8p 1.2500 6808.8p 1.4000 7091.3p 1.4000 7121.2p 1.3500
+ 7403.8p 1.3500 7433.8p 1.4000 7716.2p 1.4000 7746.3p 1.3500 8028.8p 1.3500 8058.8p 1.2500 8341.2p
+ 1.2500 8371.3p 1.2500 8653.8p 1.2500 8683.8p 1.4000 8966.2p 1.4000 8996.2p 1.5000 9278.8p 1.5000
+ 9308.8p 1.5000 9591.2p 1.5000 9621.2p 1.5000 9903.8p 1.5000 9933.8p 1.3500 10216.2p 1.3500 10246.3p
+ 1.2500 10528.8p 1.2500 10558.8p 1.4000 10841.2p 1.4000 10871.2p 1.3500 11153.8p 1.3500 11183.8p
+ 1.2500 11466.2p 1.2500 11496.3p 1.2500 11778.8p 1.2500 11808.8p 1.4000 12091.2p 1.4000 12121.3p
+ 1.3500 12403.8p 1.3500 12433.8p 1.4000 12716.2p 1.4000 12746.2p 1.5000 13028.8p 1.5000 13058.8p
+ 1.3500 13341.2p 1.3500 13371.3p 1.2500 13653.8p 1.2500 13683.8p 1.4000 13966.2p 1.4000 13996.2p
+ 1.5000 14278.8p 1.5000 14308.8p 1.5000 14591.2p 1.5000 14621.3p 1.3500 14903.7p 1.3500 14933.8p
+ 1.4000 15216.2p 1.4000 15246.2p 1.3500 15528.8p 1.3500 15558.8p 1.4000 15841.2p 1.4000 15871.2p
+ 1.3500 16153.8p 1.3500 16183.8p 1.2500 16466.2p 1.2500 16496.2p 1.4000 16778.8p 1.4000 16808.8p
+ 1.5000 17091.2p 1.5000 17121.3p 1.5000 17403.8p 1.5000 17433.8p 1.5000 17716.2p 1.5000 17746.3p
+ 1.5000 18028.8p 1.5000 18058.8p 1.3500 18341.2p 1.3500 18371.2p 1.4000 18653.8p 1.4000 18683.8p
+ 1.3500 18966.2p 1.3500 18996.2p 1.2500 19278.8p 1.2500 19308.8p 1.2500 19591.2p 1.2500 19621.2p
+ 1.2500 19903.8p 1.2500 19933.8p 1.4000 20216.2p 1.4000 20246.2p 1.5000 20528.8p 1.5000 20558.8p
+ 1.5000 20841.2p 1.5000 20871.3p 1.3500 21153.8p 1.3500 21183.8p 1.2500 21466.2p 1.2500 21496.2p
+ 1.2500 21778.8p 1.2500 21808.8p 1.4000 22091.2p 1.4000 22121.2p 1.3500 22403.8p 1.3500 22433.8p
+ 1.2500 22716.2p 1.2500 22746.2p 1.4000 23028.8p 1.4000 23058.8p 1.3500 23341.2p 1.3500 23371.2p
+ 1.2500 23653.8p 1.2500 23683.8p 1.4000 23966.2p 1.4000 23996.3p 1.5000 24278.8p 1.5000 24308.8p
+ 1.3500 24591.3p 1.3500 24621.3p 1.4000 24903.8p 1.4000 24933.8p 1.5000 25216.2p 1.5000 25246.2p
+ 1.3500 25528.8p 1.3500 25558.8p 1.4000 25841.2p 1.4000 25871.2p 1.3500 26153.8p 1.3500 26183.8p
+ 1.4000 26466.2p 1.4000 26496.2p 1.5000 26778.8p 1.5000 26808.8p 1.3500 27091.2p 1.3500 27121.3p
+ 1.4000 27403.8p 1.4000 27433.8p 1.5000 27716.2p 1.5000 27746.3p 1.5000 28028.8p 1.5000 28058.8p
+ 1.5000 28341.2p 1.5000 28371.2p 1.3500 28653.8p 1.3500 28683.8p 1.4000 28966.2p 1.4000 28996.2p
+ 1.5000 29278.8p 1.5000 29308.8p 1.3500 29591.2p 1.3500 29621.2p 1.2500 29903.8p 1.2500 29933.7p
+ 1.2500 30216.3p 1.2500 30246.2p 1.4000 30528.8p 1.4000 30558.7p 1.5000 30841.3p 1.5000 30871.2p
+ 1.3500 31153.8p 1.3500 31183.7p 1.4000 31466.3p 1.4000 31496.2p 1.3500 31778.8p 1.3500 31808.7p
+ 1.2500 32091.3p 1.2500 32121.2p 1.4000 32403.8p 1.4000 32433.7p 1.3500 32716.3p 1.3500 32746.2p
+ 1.4000 33028.8p 1.4000 33058.8p 1.5000 33341.2p 1.5000 33371.2p 1.5000 33653.8p 1.5000 33683.8p
+ 1.3500 33966.2p 1.3500 33996.2p 1.4000 34278.8p 1.4000 34308.8p 1.5000 34591.2p 1.5000 34621.2p
+ 1.5000 34903.8p 1.5000 34933.8p 1.3500 35216.2p 1.3500 35246.2p 1.2500 35528.8p 1.2500 35558.8p
+ 1.4000 35841.2p 1.4000 35871.2p 1.5000 36153.8p 1.5000 36183.8p 1.3500 36466.3p 1.3500 36496.2p
+ 1.2500 36778.8p 1.2500 36808.7p 1.4000 37091.3p 1.4000 37121.2p 1.3500 37403.8p 1.3500 37433.7p
+ 1.4000 37716.3p 1.4000 37746.2p 1.3500 38028.8p 1.3500 38058.8p 1.4000 38341.3p 1.4000 38371.2p
+ 1.3500 38653.8p 1.3500 38683.8p 1.4000 38966.3p 1.4000 38996.2p 1.5000 39278.8p 1.5000 39308.8p
+ 1.5000 39591.3p 1.5000 39621.2p 1.5000 39903.8p 1.5000 39933.8p 1.5000 40216.2p 1.5000 40246.2p
+ 1.5000 40528.8p 1.5000 40558.8p 1.5000 40841.2p 1.5000 40871.2p 1.3500 41153.8p 1.3500 41183.8p
+ 1.2500 41466.2p 1.2500 41496.2p 1.2500 41778.8p 1.2500 41808.8p 1.2500 42091.2p 1.2500 42121.2p
+ 1.2500 42403.8p 1.2500 42433.8p 1.2500 42716.3p 1.2500 42746.2p 1.4000 43028.8p 1.4000 43058.7p
+ 1.3500 43341.3p 1.3500 43371.2p 1.2500 43653.8p 1.2500 43683.7p 1.2500 43966.3p 1.2500 43996.2p
+ 1.2500 44278.8p 1.2500 44308.7p 1.2500 44591.3p 1.2500 44621.2p 1.4000 44903.8p 1.4000 44933.8p
+ 1.5000 45216.3p 1.5000 45246.2p 1.3500 45528.8p 1.3500 45558.8p 1.2500 45841.3p 1.2500 45871.2p
+ 1.2500 46153.8p 1.2500 46183.8p 1.2500 46466.2p 1.2500 46496.2p 1.4000 46778.8p 1.4000 46808.8p
+ 1.3500 47091.2p 1.3500 47121.2p 1.4000 47403.8p 1.4000 47433.8p 1.3500 47716.2p 1.3500 47746.2p
+ 1.2500)
vdatn datn 0 PWL(
+ 0.0p 1.5000 1466.2p 1.5000 1496.2p 1.5000 1778.8p 1.5000 1808.8p 1.5000 2091.2p 1.5000 2121.2p
+ 1.5000 2403.7p 1.5000 2433.8p 1.5000 2716.2p 1.5000 2746.2p 1.5000 3028.8p 1.5000 3058.8p 1.3500
+ 3341.2p 1.3500 3371.2p 1.4000 3653.7p 1.4000 3683.8p 1.5000 3966.3p 1.5000 3996.2p 1.5000 4278.8p
+ 1.5000 4308.8p 1.5000 4591.2p 1.5000 4621.2p 1.5000 4903.8p 1.5000 4933.7p 1.3500 5216.3p 1.3500
+ 5246.2p 1.2500 5528.8p 1.2500 5558.8p 1.4000 5841.3p 1.4000 5871.2p 1.5000 6153.8p 1.5000 6183.7p
+ 1.5000 6466.2p 1.5000 6496.2p 1.5000 6778.8p 1.5000 6808.8p 1.3500 7091.3p 1.3500 7121.2p 1.4000
+ 7403.8p 1.4000 7433.8p 1.3500 7716.2p 1.3500 7746.3p 1.4000 8028.8p 1.4000 8058.8p 1.5000 8341.2p
+ 1.5000 8371.3p 1.5000 8653.8p 1.5000 8683.8p 1.3500 8966.2p 1.3500 8996.2p 1.2500 9278.8p 1.2500
+ 9308.8p 1.2500 9591.2p 1.2500 9621.2p 1.2500 9903.8p 1.2500 9933.8p 1.4000 10216.2p 1.4000 10246.3p
+ 1.5000 10528.8p 1.5000 10558.8p 1.3500 10841.2p 1.3500 10871.2p 1.4000 11153.8p 1.4000 11183.8p
+ 1.5000 11466.2p 1.5000 11496.3p 1.5000 11778.8p 1.5000 11808.8p 1.3500 12091.2p 1.3500 12121.3p
+ 1.4000 12403.8p 1.4000 12433.8p 1.3500 12716.2p 1.3500 12746.2p 1.2500 13028.8p 1.2500 13058.8p
+ 1.4000 13341.2p 1.4000 13371.3p 1.5000 13653.8p 1.5000 13683.8p 1.3500 13966.2p 1.3500 13996.2p
+ 1.2500 14278.8p 1.2500 14308.8p 1.2500 14591.2p 1.2500 14621.3p 1.4000 14903.7p 1.4000 14933.8p
+ 1.3500 15216.2p 1.3500 15246.2p 1.4000 15528.8p 1.4000 15558.8p 1.3500 15841.2p 1.3500 15871.2p
+ 1.4000 16153.8p 1.4000 16183.8p 1.5000 16466.2p 1.5000 16496.2p 1.3500 16778.8p 1.3500 16808.8p
+ 1.2500 17091.2p 1.2500 17121.3p 1.2500 17403.8p 1.2500 17433.8p 1.2500 17716.2p 1.2500 17746.3p
+ 1.2500 18028.8p 1.2500 18058.8p 1.4000 18341.2p 1.4000 18371.2p 1.3500 18653.8p 1.3500 18683.8p
+ 1.4000 18966.2p 1.4000 18996.2p 1.5000 19278.8p 1.5000 19308.8p 1.5000 19591.2p 1.5000 19621.2p
+ 1.5000 19903.8p 1.5000 19933.8p 1.3500 20216.2p 1.3500 20246.2p 1.2500 20528.8p 1.2500 20558.8p
+ 1.2500 20841.2p 1.2500 20871.3p 1.4000 21153.8p 1.4000 21183.8p 1.5000 21466.2p 1.5000 21496.2p
+ 1.5000 21778.8p 1.5000 21808.8p 1.3500 22091.2p 1.3500 22121.2p 1.4000 22403.8p 1.4000 22433.8p
+ 1.5000 22716.2p 1.5000 22746.2p 1.3500 23028.8p 1.3500 23058.8p 1.4000 23341.2p 1.4000 23371.2p
+ 1.5000 23653.8p 1.5000 23683.8p 1.3500 23966.2p 1.3500 23996.3p 1.2500 24278.8p 1.2500 24308.8p
+ 1.4000 24591.3p 1.4000 24621.3p 1.3500 24903.8p 1.3500 24933.8p 1.2500 25216.2p 1.2500 25246.2p
+ 1.4000 25528.8p 1.4000 25558.8p 1.3500 25841.2p 1.3500 25871.2p 1.4000 26153.8p 1.4000 26183.8p
+ 1.3500 26466.2p 1.3500 26496.2p 1.2500 26778.8p 1.2500 26808.8p 1.4000 27091.2p 1.4000 27121.3p
+ 1.3500 27403.8p 1.3500 27433.8p 1.2500 27716.2p 1.2500 27746.3p 1.2500 28028.8p 1.2500 28058.8p
+ 1.2500 28341.2p 1.2500 28371.2p 1.4000 28653.8p 1.4000 28683.8p 1.3500 28966.2p 1.3500 28996.2p
+ 1.2500 29278.8p 1.2500 29308.8p 1.4000 29591.2p 1.4000 29621.2p 1.5000 29903.8p 1.5000 29933.7p
+ 1.5000 30216.3p 1.5000 30246.2p 1.3500 30528.8p 1.3500 30558.7p 1.2500 30841.3p 1.2500 30871.2p
+ 1.4000 31153.8p 1.4000 31183.7p 1.3500 31466.3p 1.3500 31496.2p 1.4000 31778.8p 1.4000 31808.7p
+ 1.5000 32091.3p 1.5000 32121.2p 1.3500 32403.8p 1.3500 32433.7p 1.4000 32716.3p 1.4000 32746.2p
+ 1.3500 33028.8p 1.3500 33058.8p 1.2500 33341.2p 1.2500 33371.2p 1.2500 33653.8p 1.2500 33683.8p
+ 1.4000 33966.2p 1.4000 33996.2p 1.3500 34278.8p 1.3500 34308.8p 1.2500 34591.2p 1.2500 34621.2p
+ 1.2500 34903.8p 1.2500 34933.8p 1.4000 35216.2p 1.4000 35246.2p 1.5000 35528.8p 1.5000 35558.8p
+ 1.3500 35841.2p 1.3500 35871.2p 1.2500 36153.8p 1.2500 36183.8p 1.4000 36466.3p 1.4000 36496.2p
+ 1.5000 36778.8p 1.5000 36808.7p 1.3500 37091.3p 1.3500 37121.2p 1.4000 37403.8p 1.4000 37433.7p
+ 1.3500 37716.3p 1.3500 37746.2p 1.4000 38028.8p 1.4000 38058.8p 1.3500 38341.3p 1.3500 38371.2p
+ 1.4000 38653.8p 1.4000 38683.8p 1.3500 38966.3p 1.3500 38996.2p 1.2500 39278.8p 1.2500 39308.8p
+ 1.2500 39591.3p 1.2500 39621.2p 1.2500 39903.8p 1.2500 39933.8p 1.2500 40216.2p 1.2500 40246.2p
+ 1.2500 40528.8p 1.2500 40558.8p 1.2500 40841.2p 1.2500 40871.2p 1.4000 41153.8p 1.4000 41183.8p
+ 1.5000 41466.2p 1.5000 41496.2p 1.5000 41778.8p 1.5000 41808.8p 1.5000 42091.2p 1.5000 42121.2p
+ 1.5000 42403.8p 1.5000 42433.8p 1.5000 42716.3p 1.5000 42746.2p 1.3500 43028.8p 1.3500 43058.7p
+ 1.4000 43341.3p 1.4000 43371.2p 1.5000 43653.8p 1.5000 43683.7p 1.5000 43966.3p 1.5000 43996.2p
+ 1.5000 44278.8p 1.5000 44308.7p 1.5000 44591.3p 1.5000 44621.2p 1.3500 44903.8p 1.3500 44933.8p
+ 1.2500 45216.3p 1.2500 45246.2p 1.4000 45528.8p 1.4000 45558.8p 1.5000 45841.3p 1.5000 45871.2p
+ 1.5000 46153.8p 1.5000 46183.8p 1.5000 46466.2p 1.5000 46496.2p 1.3500 46778.8p 1.3500 46808.8p
+ 1.4000 47091.2p 1.4000 47121.2p 1.3500 47403.8p 1.3500 47433.8p 1.4000 47716.2p 1.4000 47746.2p
+ 1.5000)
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

* bench clock, 1.6 Vppd behind 50 Ohm per side, AC coupled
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
* Offsets at zero, h1 at code 16 of 31, a threshold near the 100 mV of ISI.
vhigh high 0 {vdd}

* DACs
* Each DAC gets its latch's clock, which is the core clock swapped.
xdac1e l1ep l1en l1ep l1en cke_n cke_p 0 0 0 0 0 0 0 0 0 0 high vbn vdd 0 latch_dac
xdac2e l2ep l2en l2en l2ep cke_n cke_p 0 0 0 0 0 0 0 0 0 0 high vbn vdd 0 latch_dac
xdac1o l1op l1on l1op l1on cko_p cko_n 0 0 0 0 0 0 0 0 0 0 high vbn vdd 0 latch_dac
xdac2o l2op l2on l2on l2op cko_p cko_n 0 0 0 0 0 0 0 0 0 0 high vbn vdd 0 latch_dac

* odd alignment latch
xalign dop don cke_p cke_n alp aln vbn vdd 0 cml_latch

* converters
xconveven dep den evenout vdd 0 cml2cmos
xconvodd alp aln oddout vdd 0 cml2cmos
xconvclock cko_n cko_p clockout vdd 0 cml2cmos

.control
* expected begin
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0
let ui = 3.1250e-10
let start = 1.2500e-09
let nbits = 150
* expected end
let tstop = start + (nbits + 2) * ui
set stop = "$&tstop"
tran 1p $stop 0 2p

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

* clock
meas tran tbench when bench_clock=0 rise=1 td=4.9n
set after = "$&tbench"
meas tran tlatch when even_clock=0 rise=1 td=$after
let delay = tlatch - tbench
meas tran ck_pp pp even_clock from=5n to=$stop

* decisions and loop timing
* For every bit the stage outputs of its half are timed where they last reach
* 250 mV toward the expected bit, the level the next stage needs to switch fully.
* The crossings are found on the grid, because a measure with no crossing would fail.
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
  let n = n + 1
end

let clock_delay_ps = delay * 1e12
let spec_ck2q_ps = ck2q * 1e12
let mux_delay_ps = muxd * 1e12
let loop_delay_ps = loopd * 1e12
let setup_slack_ps = (ui - loopd) * 1e12
echo "errors = $&errors"
echo "compared_bits = $&compared"
echo "clock_delay_ps = $&clock_delay_ps"
echo "latch_clock_vppd = $&ck_pp"
echo "spec_ck2q_ps = $&spec_ck2q_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "loop_delay_ps = $&loop_delay_ps"
echo "setup_slack_ps = $&setup_slack_ps"
.endc
.end
