# the full-form sweeps (every coarse code at fine 8, every fine code at the top code) of make dco at the CI check points, both views, from a clean clone of 64b5593 (2026-12-17); frequencies in Hz
commit: 64b5593
points:
  extracted_ff_-40C_1.98V:
    coarse: [2742474689.0, 2708757932.6, 2677179491.4, 2645550631.2, 2616487459.2, 2586800230.2, 2559007276.2, 2531096861.6, 2507031347.3, 2480710652.8, 2456042819.4, 2431211696.4, 2408386971.3, 2384908275.0,
      2362876549.0, 2340642400.3, 2323160681.2, 2301987495.8, 2282103411.7, 2261992946.6, 2243482042.1, 2224339473.3, 2206333556.5, 2188086050.6, 2172257454.4, 2154820671.6, 2138401008.0, 2121740561.1,
      2106380535.8, 2090430756.6, 2075394137.0, 2060108877.1]
    coarse_min_step: 15036619.5
    fine: [2611800236.2, 2608661156.2, 2605512702.8, 2602386513.4, 2599210831.2, 2596140525.7, 2593024713.4, 2589941444.6, 2586776581.8, 2583747541.0, 2580657001.1, 2577611510.1, 2574494577.7, 2571501007.7,
      2568453149.0, 2565441707.3]
    fine_code_top: 5
    fine_lsb: 3175682.2
    fine_range_steps: 1.667996
  extracted_fs_-40C_1.62V:
    coarse: [2711497698.9, 2679788844.3, 2650024690.2, 2620197219.8, 2592706497.0, 2564619331.8, 2538246230.3, 2511757739.6, 2488815772.9, 2463767656.7, 2440223271.0, 2416524197.9, 2394678983.0, 2372217344.4,
      2351082255.3, 2329762748.4, 2312895898.1, 2292551117.0, 2273397922.2, 2254037780.5, 2236173515.5, 2217712404.4, 2200303831.3, 2182677155.6, 2167341392.8, 2150472770.5, 2134554800.0, 2118412097.8,
      2103495123.5, 2088020831.8, 2073400352.5, 2058552970.0]
    coarse_min_step: 14620479.3
    fine: [2617065262.4, 2614006330.8, 2610943445.2, 2607901255.5, 2604804116.8, 2601817160.4, 2598784789.8, 2595775034.9, 2592684070.1, 2589729209.6, 2586727429.7, 2583750306.6, 2580713608.5, 2577799164.3,
      2574839039.1, 2571897047.0]
    fine_code_top: 4
    fine_lsb: 3097138.7
    fine_range_steps: 1.608144
  extracted_sf_125C_1.98V:
    coarse: [2682096706.2, 2647371995.9, 2614986575.9, 2582514358.3, 2552892544.4, 2522475536.5, 2494069225.8, 2465521234.9, 2441263777.0, 2414378195.6, 2389235695.7, 2363893520.3, 2340737983.0, 2316797847.0,
      2294376554.6, 2271720092.4, 2254305633.5, 2232737908.3, 2212519273.1, 2192049181.2, 2173310745.8, 2153818604.2, 2135514188.2, 2116945670.5, 2101113563.7, 2083359665.4, 2066667624.3, 2049702879.2,
      2034157869.1, 2017913679.7, 2002620299.8, 1987051280.4]
    coarse_min_step: 15293380.0
    fine: [2642772149.6, 2639282301.4, 2635774897.9, 2632301141.4, 2628784454.0, 2625352555.7, 2621890194.1, 2618454521.1, 2614972110.2, 2611595384.0, 2608168678.4, 2604777509.2, 2601334411.8, 2597995805.2,
      2594625213.3, 2591278812.2]
    fine_code_top: 2
    fine_lsb: 3516687.4
    fine_range_steps: 1.585766
  extracted_ss_125C_1.62V:
    coarse: [2647258805.2, 2614533050.4, 2583932772.6, 2553247085.9, 2525191470.4, 2496382309.8, 2469413507.8, 2442306313.8, 2419199836.6, 2393612525.9, 2369623713.6, 2345451106.6, 2323312321.0, 2300431564.3,
      2278941750.3, 2257245546.8, 2240460046.3, 2219775327.2, 2200333601.7, 2180656010.4, 2162607207.1, 2143845248.9, 2126190335.3, 2108278862.4, 2092984252.8, 2075841173.6, 2059692392.8, 2043290558.5,
      2028231029.0, 2012503448.6, 1997670815.8, 1982580091.7]
    coarse_min_step: 14832632.9
    fine: [2641562025.0, 2638166942.9, 2634761303.9, 2631374892.4, 2627953137.1, 2624619854.0, 2621262592.8, 2617911484.2, 2614507808.8, 2611230103.5, 2607894671.4, 2604586827.2, 2601240501.8, 2597985954.8,
      2594707582.5, 2591443036.9]
    fine_code_top: 1
    fine_lsb: 3421755.3
    fine_range_steps: 1.637861
  extracted_tt_27C_1.8V:
    coarse: [2705974949.1, 2672609721.3, 2641428064.5, 2610185359.5, 2581566661.0, 2552247881.8, 2524811532.9, 2497254026.4, 2473611470.8, 2447614177.9, 2423254279.9, 2398715959.5, 2376209562.3, 2353000901.6,
      2331221858.3, 2309236838.7, 2292012055.4, 2271072994.4, 2251396179.0, 2231494385.1, 2213208050.9, 2194247098.0, 2176414059.1, 2158334037.6, 2142744896.4, 2125457773.1, 2109178656.5, 2092651725.0,
      2077436511.4, 2061605951.6, 2046678204.8, 2031499382.0]
    coarse_min_step: 14927746.7
    fine: [2636429953.3, 2633137459.8, 2629825794.6, 2626545191.7, 2623207337.4, 2619988247.6, 2616719008.6, 2613476631.3, 2610141402.5, 2606980727.0, 2603743671.0, 2600548878.4, 2597278463.1, 2594141570.3,
      2590950672.8, 2587788924.1]
    fine_code_top: 3
    fine_lsb: 3337854.3
    fine_range_steps: 1.699624
  schematic_ff_-40C_1.98V:
    coarse: [2742157490.5, 2702601367.1, 2664842664.2, 2628418529.9, 2593780079.8, 2560095803.6, 2527853940.5, 2496616578.4, 2466951365.5, 2437851954.1, 2409905594.1, 2382726227.3, 2356733786.2, 2331267198.9,
      2306741225.9, 2282819540.8, 2260124050.7, 2237583343.7, 2215829104.5, 2194555703.2, 2174143828.4, 2154024162.1, 2134563291.7, 2115489380.5, 2097261346.9, 2079147792.5, 2061607601.0, 2044371839.8,
      2027796862.7, 2011374731.1, 1995456229.7, 1979784812.4]
    coarse_min_step: 15671417.2
    fine: [2618710267.2, 2615553309.7, 2612413726.6, 2609274962.7, 2606150307.4, 2603042702.2, 2599945714.7, 2596854971.8, 2593773108.2, 2590707461.1, 2587652354.6, 2584607421.0, 2581568894.3, 2578539157.0,
      2575517828.9, 2572511469.1]
    fine_code_top: 4
    fine_lsb: 3156957.5
    fine_range_steps: 1.371524
  schematic_fs_-40C_1.62V:
    coarse: [2707859669.0, 2671005379.8, 2635747508.7, 2601622357.3, 2569092512.8, 2537399956.3, 2506987361.6, 2477450092.3, 2449364317.4, 2421756991.5, 2395189250.2, 2369307987.8, 2344530325.0, 2320204680.1,
      2296754889.0, 2273847740.7, 2252089323.6, 2230449460.5, 2209552392.6, 2189082172.5, 2169419481.9, 2150018894.1, 2131244517.0, 2112819689.4, 2095201185.2, 2077664225.4, 2060684434.1, 2043977430.4,
      2027897703.1, 2011952061.2, 1996485509.1, 1981249280.7]
    coarse_min_step: 15236228.4
    fine: [2626060390.5, 2622967544.4, 2619886987.3, 2616817418.3, 2613760938.3, 2610713084.0, 2607667193.3, 2604640349.9, 2601618491.1, 2598618596.0, 2595613923.6, 2592626677.7, 2589644942.8, 2586673586.0,
      2583715469.1, 2580765507.4]
    fine_code_top: 3
    fine_lsb: 3092846.1
    fine_range_steps: 1.39241
  schematic_sf_125C_1.98V:
    coarse: [2695827462.8, 2655485327.2, 2616988837.2, 2579847998.6, 2544546818.5, 2510224016.5, 2477363214.6, 2445531693.1, 2415318296.5, 2385676946.5, 2357202261.2, 2329525230.1, 2303050449.2, 2277113674.7,
      2252134561.1, 2227769632.1, 2204664879.0, 2181715101.8, 2159562079.0, 2137895791.1, 2117095262.9, 2096597023.0, 2076770163.0, 2057337989.7, 2038761467.5, 2020299828.0, 2002416719.7, 1984851557.5,
      1967934711.8, 1951193978.4, 1934949841.6, 1918969820.7]
    coarse_min_step: 15980020.9
    fine: [2643936098.4, 2640517838.2, 2637125499.4, 2633739966.7, 2630362731.0, 2627001867.5, 2623658420.1, 2620319257.9, 2616991060.7, 2613681613.6, 2610365753.9, 2607083365.7, 2603802883.5, 2600536803.1,
      2597274964.6, 2594031926.9]
    fine_code_top: 2
    fine_lsb: 3418260.3
    fine_range_steps: 1.343647
  schematic_ss_125C_1.62V:
    coarse: [2654865011.1, 2617330472.2, 2581442821.6, 2546728664.0, 2513670882.8, 2481441279.8, 2450540521.1, 2420528999.0, 2392018606.1, 2363978218.8, 2337012412.9, 2310734361.9, 2285584486.9, 2260897107.4,
      2237095970.4, 2213841207.2, 2191777272.7, 2169820591.5, 2148607714.1, 2127834271.9, 2107876506.4, 2088179219.2, 2069117262.6, 2050410433.8, 2032519165.2, 2014713861.7, 1997457035.1, 1980491458.1,
      1964145224.7, 1947945703.0, 1932223013.2, 1916737355.3]
    coarse_min_step: 15485657.8
    fine: [2643604687.5, 2640277363.2, 2636965323.0, 2633661729.2, 2630381653.7, 2627100585.9, 2623834240.4, 2620577756.4, 2617327627.8, 2614095386.4, 2610873926.5, 2607660625.9, 2604458028.2, 2601267920.9,
      2598079792.5, 2594911026.7]
    fine_code_top: 1
    fine_lsb: 3327324.3
    fine_range_steps: 1.356836
  schematic_tt_27C_1.8V:
    coarse: [2707700089.5, 2669114593.9, 2632257131.0, 2596662986.0, 2562796721.6, 2529818379.7, 2498231368.2, 2467580600.1, 2438494501.6, 2409908203.7, 2382440502.8, 2355703979.7, 2330136112.1, 2305058691.1,
      2280893665.7, 2257303649.1, 2234922560.2, 2212679548.2, 2191210065.8, 2170187464.5, 2150009645.9, 2130110403.5, 2110862981.3, 2091983900.8, 2073942376.8, 2055994507.2, 2038612235.9, 2021525626.6,
      2005080453.5, 1988790220.8, 1972991596.3, 1957433175.0]
    coarse_min_step: 15558421.3
    fine: [2621961424.8, 2618756401.3, 2615569743.2, 2612381125.5, 2609219377.1, 2606064100.9, 2602918289.6, 2599783534.7, 2596655233.4, 2593550633.1, 2590442245.2, 2587355531.4, 2584276797.0, 2581206798.4,
      2578141656.0, 2575090459.3]
    fine_code_top: 3
    fine_lsb: 3205023.4
    fine_range_steps: 1.384002
what: the full-form sweeps (every coarse code at fine 8, every fine code at the top code) of make dco at the CI check points, both views, from a clean clone of 64b5593 (2026-12-17); frequencies in Hz
