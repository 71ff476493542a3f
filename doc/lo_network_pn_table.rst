p/n capacitance of the extracted lo_network
===========================================

The network turns one differential LO into four differential phases, so each net of a p/n pair must carry the same parasitic capacitance, the nets of one chain must couple equally into the p and n nets of the other chain's pairs, and the eight phase nodes, which feed four alike buffers, must carry equal total capacitance: 5 fF on about 350 fF moves a phase by 0.8 degree, so the eight must agree within 1 fF (architecture, Layout).

scripts/pn_table.py reads the extracted netlist that ``signoff run signoff/lo_network.toml`` leaves in build/signoff/lo_network/netlists/lo_network.spice (Magic, capacitance only). Its option ``--equal`` names a group of nets whose total capacitance must agree within ``--equal-limit`` fF (default 1): it prints each net's total and its excess over the group's smallest, and a spread over the limit counts as one entry outside the limits (exit status 1). The command for the network is::

    python3 scripts/pn_table.py build/signoff/lo_network/netlists/lo_network.spice \
        --pairs i_lp,i_hp,q_lp,q_hp,p0,p45,p90,p135 --lo '^(p0|p90|i_)' \
        --equal p0_p,p0_n,p45_p,p45_n,p90_p,p90_n,p135_p,p135_n --equal-limit 1

``--lo`` takes the I chain's nets (its phases and its lp and hp nodes) as the aggressors, so the second table gives their coupling into the p and n nets of the Q chain's pairs; the Q chain is the I chain's mirror, so the other direction gives the same figures. The input pair is left out of ``--pairs``: as a victim it would list the MIM plates of the hp capacitors (i_hp_p to in_p, 15.7 fF), which are the circuit itself. Its p/n totals are 131.21 and 131.34 fF (0.1%), and to vss 46.04 and 46.15 fF.

First layout
------------

The table below was printed by that command from the extraction of ``signoff run signoff/lo_network.toml`` on commit 86fe784 (layout as drawn in commit 1e7c983, extracted layout, SIGNOFF PASS). Every entry is within its limit. The worst pair is p90 to vss at 0.7% (0.08 fF); the worst coupling of the I chain into a Q pair is i_hp_p into q_hp, 0.022 fF. The eight phase nodes lie between 25.87 fF (p135_n) and 26.77 fF (p0_n), a spread of 0.89 fF. The four nodes of a chain agree within 0.04 fF (I) and 0.02 fF (Q); the step between the chains is the coupling of each phase node to its own polyphase capacitor's bottom plate (8.89 fF in the I chain, 8.08 fF in the Q chain), which Magic extracts at about 0.09 fF/um2 over every MIM, 4.6% of the device, and so follows the schematic's capacitor sides (9.81 against 9.33 um). Without that term the I and Q phase nodes carry 17.87 and 17.81 fF, and their capacitance to vss is 10.18 to 10.69 fF on all eight.

.. list-table::
   :header-rows: 1

   * - pair
     - capacitance
     - p (fF)
     - n (fF)
     - n - p (fF)
     - mismatch (%)
     - within 2%
   * - i_lp
     - total
     - 53.14
     - 53.17
     - +0.03
     - 0.1
     - yes
   * - i_lp
     - to vss
     - 34.35
     - 34.42
     - +0.07
     - 0.2
     - yes
   * - i_hp
     - total
     - 53.23
     - 53.08
     - -0.15
     - 0.3
     - yes
   * - i_hp
     - to vss
     - 19.81
     - 19.75
     - -0.06
     - 0.3
     - yes
   * - q_lp
     - total
     - 94.58
     - 94.56
     - -0.01
     - 0.0
     - yes
   * - q_lp
     - to vss
     - 73.41
     - 73.48
     - +0.07
     - 0.1
     - yes
   * - q_hp
     - total
     - 94.41
     - 94.30
     - -0.11
     - 0.1
     - yes
   * - q_hp
     - to vss
     - 22.20
     - 22.15
     - -0.06
     - 0.3
     - yes
   * - p0
     - total
     - 26.76
     - 26.77
     - +0.01
     - 0.0
     - yes
   * - p0
     - to vss
     - 10.26
     - 10.28
     - +0.01
     - 0.1
     - yes
   * - p45
     - total
     - 25.89
     - 25.90
     - +0.01
     - 0.0
     - yes
   * - p45
     - to vss
     - 10.18
     - 10.19
     - +0.01
     - 0.1
     - yes
   * - p90
     - total
     - 26.74
     - 26.73
     - -0.01
     - 0.0
     - yes
   * - p90
     - to vss
     - 10.62
     - 10.69
     - +0.08
     - 0.7
     - yes
   * - p135
     - total
     - 25.89
     - 25.87
     - -0.01
     - 0.0
     - yes
   * - p135
     - to vss
     - 10.50
     - 10.57
     - +0.07
     - 0.7
     - yes

.. list-table::
   :header-rows: 1

   * - LO net
     - into pair
     - to p (fF)
     - to n (fF)
     - n - p (fF)
     - within 0.05 fF
   * - i_lp_p
     - q_lp
     - 0.005
     - 0.000
     - -0.005
     - yes
   * - i_lp_n
     - q_lp
     - 0.000
     - 0.005
     - +0.005
     - yes
   * - i_hp_p
     - q_hp
     - 0.022
     - 0.000
     - -0.022
     - yes
   * - i_hp_n
     - q_hp
     - 0.000
     - 0.005
     - +0.005
     - yes
   * - p0_p
     - p45
     - 0.012
     - 0.000
     - -0.012
     - yes
   * - p0_n
     - p45
     - 0.000
     - 0.012
     - +0.012
     - yes
   * - p90_p
     - p135
     - 0.012
     - 0.000
     - -0.012
     - yes
   * - p90_n
     - p135
     - 0.000
     - 0.012
     - +0.012
     - yes

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - above the smallest (fF)
   * - p0_p
     - 26.76
     - +0.89
   * - p0_n
     - 26.77
     - +0.89
   * - p45_p
     - 25.89
     - +0.02
   * - p45_n
     - 25.90
     - +0.02
   * - p90_p
     - 26.74
     - +0.87
   * - p90_n
     - 26.73
     - +0.85
   * - p135_p
     - 25.89
     - +0.01
   * - p135_n
     - 25.87
     - +0.00

worst pair: p90 to vss, 0.7% (+0.08 fF)
worst LO coupling: i_hp_p into q_hp, -0.022 fF
equal group: spread 0.89 fF (p135_n 25.87 to p0_n 26.77), within 1 fF
over the limits: 0 of 25 entries
