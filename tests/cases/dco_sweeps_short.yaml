# the short-form sweeps of make dco at the CI check points, both views (make dco in the work tree of f6c5a31, 2026-12-17, 6 decks at once; the three bench templates gained their comment line on 'save' during the run); Hz
commit: f6c5a31
points:
  extracted_ff_-40C_1.98V:
    coarse: [2742474696.8, 2708757940.1, 2677179498.7, 2645550638.3, 2616487466.0, 2586800236.6, 2559007285.9, 2531096867.9, 2507031352.4, 2340645729.9, 2323160266.9, 2188085981.1, 2172257428.9, 2121741853.2,
      2106385889.8, 2090431085.1, 2075394017.5, 2060108371.5]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15037067.6
    fine: [2611800242.9, 2608661163.0, 2605512709.6, 2602386520.1, 2599210837.9, 2589955405.5, 2586781648.9, 2565475438.7]
    fine_code_top: 5
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3175682.3
    fine_range_steps: 1.666783
  extracted_fs_-40C_1.62V:
    coarse: [2711497706.0, 2679788851.0, 2650024696.7, 2620197226.3, 2592706503.4, 2564619337.9, 2538246236.3, 2511757745.1, 2488815778.4, 2329758832.2, 2312897981.4, 2182679288.6, 2167342285.4, 2118411737.2,
      2103496395.7, 2088020248.1, 2073401257.5, 2058552775.3]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 14618990.6
    fine: [2617065268.9, 2614006337.2, 2610943451.6, 2607901261.8, 2604804123.1, 2595797197.5, 2592682209.9, 2571937945.2]
    fine_code_top: 4
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3114987.6
    fine_range_steps: 1.606688
  extracted_sf_125C_1.98V:
    coarse: [2682096714.0, 2647372003.0, 2614986583.0, 2582514365.4, 2552892553.3, 2522475541.7, 2494069233.2, 2465521238.7, 2441263783.2, 2271717484.8, 2254302444.7, 2116943615.5, 2101112599.3, 2049703394.4,
      2034158544.1, 2017913540.4, 2002621946.5, 1987051784.0]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15291593.9
    fine: [2642772157.2, 2639282308.6, 2635774905.2, 2632301148.7, 2628784461.6, 2618479553.6, 2614960682.5, 2591292595.0]
    fine_code_top: 2
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3518871.1
    fine_range_steps: 1.585342
  extracted_ss_125C_1.62V:
    coarse: [2647258812.3, 2614533057.5, 2583932779.2, 2553247092.4, 2525191477.3, 2496382316.6, 2469413513.5, 2442306319.0, 2419199842.4, 2257243979.9, 2240459754.9, 2108277022.4, 2092984347.0, 2043290157.0,
      2028231272.6, 2012504219.2, 1997670668.1, 1982579377.8]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 14833551.1
    fine: [2641562032.3, 2638166950.5, 2634761311.0, 2631374899.5, 2627953144.4, 2617935087.9, 2614502564.7, 2591468057.3]
    fine_code_top: 1
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3432523.1
    fine_range_steps: 1.637043
  extracted_tt_27C_1.8V:
    coarse: [2705974956.8, 2672609728.5, 2641428072.0, 2610185365.7, 2581566667.3, 2552247888.8, 2524811539.7, 2497254032.4, 2473611476.9, 2309232052.1, 2292011953.2, 2158335528.3, 2142742052.8, 2092650871.1,
      2077439620.4, 2061606589.4, 2046681327.5, 2031500091.2]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 14925261.9
    fine: [2636429960.3, 2633137467.0, 2629825801.4, 2626545198.6, 2623207344.4, 2613503429.8, 2610153290.5, 2587825273.7]
    fine_code_top: 3
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3350139.3
    fine_range_steps: 1.698354
  schematic_ff_-40C_1.98V:
    coarse: [2742157490.5, 2702601367.1, 2664842664.2, 2628418529.9, 2593780079.8, 2560095803.6, 2527853940.5, 2496616578.4, 2466951365.5, 2282813291.1, 2260118189.5, 2115485485.0, 2097261983.3, 2044379491.9,
      2027796081.6, 2011373970.2, 1995454948.4, 1979788502.4]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15666446.0
    fine: [2618710267.2, 2615553309.7, 2612413726.6, 2609274962.7, 2606150307.4, 2596855670.1, 2593770611.7, 2572510300.4]
    fine_code_top: 4
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3156957.5
    fine_range_steps: 1.371559
  schematic_fs_-40C_1.62V:
    coarse: [2707859669.0, 2671005379.8, 2635747508.7, 2601622357.3, 2569092512.8, 2537399956.3, 2506987361.6, 2477450092.3, 2449364317.4, 2273842873.2, 2252087145.8, 2112818770.0, 2095200485.7, 2043975810.8,
      2027895268.8, 2011953501.2, 1996486807.0, 1981257300.9]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15229506.1
    fine: [2626060390.5, 2622967544.4, 2619886987.3, 2616817418.3, 2613760938.3, 2604632502.1, 2601616198.4, 2580764386.1]
    fine_code_top: 3
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3092846.1
    fine_range_steps: 1.392445
  schematic_sf_125C_1.98V:
    coarse: [2695827462.8, 2655485327.2, 2616988837.2, 2579847998.6, 2544546818.5, 2510224016.5, 2477363214.6, 2445531693.1, 2415318296.5, 2227770500.4, 2204664359.5, 2057338666.0, 2038760406.0, 1984851182.1,
      1967936957.2, 1951196648.4, 1934951525.9, 1918969817.5]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15981708.4
    fine: [2643936098.4, 2640517838.2, 2637125499.4, 2633739966.7, 2630362731.0, 2620315495.0, 2616990761.2, 2594026929.2]
    fine_code_top: 2
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3418260.3
    fine_range_steps: 1.343781
  schematic_ss_125C_1.62V:
    coarse: [2654865011.1, 2617330472.2, 2581442821.6, 2546728664.0, 2513670882.8, 2481441279.8, 2450540521.1, 2420528999.0, 2392018606.1, 2213843414.5, 2191777517.9, 2050409530.2, 2032521664.8, 1980489610.2,
      1964146942.4, 1947944192.1, 1932222769.0, 1916739598.0]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15483170.9
    fine: [2643604687.5, 2640277363.2, 2636965323.0, 2633661729.2, 2630381653.7, 2620572271.3, 2617328154.5, 2594905694.7]
    fine_code_top: 1
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3327324.3
    fine_range_steps: 1.356985
  schematic_tt_27C_1.8V:
    coarse: [2707700089.5, 2669114593.9, 2632257131.0, 2596662986.0, 2562796721.6, 2529818379.7, 2498231368.2, 2467580600.1, 2438494501.6, 2257304253.4, 2234924192.7, 2091983163.9, 2073938816.4, 2021525976.3,
      2005082388.0, 1988789784.1, 1972990577.9, 1957432364.0]
    coarse_codes: [0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 23, 24, 27, 28, 29, 30, 31]
    coarse_min_step: 15558213.9
    fine: [2621961424.8, 2618756401.3, 2615569743.2, 2612381125.5, 2609219377.1, 2599787191.8, 2596665606.8, 2575081613.9]
    fine_code_top: 3
    fine_codes: [0, 1, 2, 3, 4, 7, 8, 15]
    fine_lsb: 3205023.4
    fine_range_steps: 1.384263
what: the short-form sweeps of make dco at the CI check points, both views (make dco in the work tree of f6c5a31, 2026-12-17, 6 decks at once; the three bench templates gained their comment line on 'save'
  during the run); Hz
