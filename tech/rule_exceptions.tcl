# KIT DISAGREEMENTS
dict set exceptions AFil_b  {value klayout "Magic spaces diffusion fill 0.42 um apart where the deck asks for 1.0 um."}
dict set exceptions MFil_a1 {value klayout "Magic sets the metal fill minimum width to 1.0 um where the deck asks for 2.0 um."}
dict set exceptions MFil_b  {value klayout "Magic spaces metal fill 0.42 um apart where the deck asks for 0.6 um."}
dict set exceptions Seal_f  {value klayout "Magic keeps the seal ring passivation 1.0 um from the seal metals where the deck asks for 3.0 um."}
dict set exceptions PWB_f   {twice klayout "Magic gives PWB.f to the 0.24 um tap spacing and also to the 0.62 um HV tap spacing, which the deck calls PWB.f1."}
dict set exceptions GFil_j  {value klayout "Magic uses GFil.j for a 0.18 um poly fill extension over diffusion fill, while the deck gives GFil.j as 20.0."}
dict set exceptions Sal_c   {value klayout "Magic keeps diffusion resistors 0.48 to 0.53 um from other shapes to follow the generated SBLK, more than Sal.c + Sal.d."}
dict set exceptions Sal_d   {value klayout "Magic keeps diffusion resistors 0.48 to 0.53 um from other shapes to follow the generated SBLK, more than Sal.c + Sal.d."}
dict set exceptions Padc_a  {value klayout "Magic also gives Padc.a to a 45 um maximum pillar width, while the deck gives Padc.a as the 35 um pad size."}
dict set exceptions Sdiod_e {value klayout "Magic checks the 1.0 um Schottky contact length as an area of 0.03 um2, which is a tenth of 0.3 um by 1.0 um."}
dict set exceptions 874     {value klayout "Magic spaces the MiM contact 1.117 um from TopVia1 although its own message and MIM.c + MIM.d + M5.b give 1.17 um."}
dict set exceptions LBE_h   {text klayout "The deck gives LBE_h the words No value in place of a number, so the rule is dropped."}

# MAGIC MESSAGES
dict set exceptions 176 {quote klayout "The butted tap length message (pSD.e/f) has no closing quote."}
dict set exceptions 346 {quote klayout "The pSD space to contact message (Cnt.g1) has no closing quote."}
dict set exceptions 348 {quote klayout "The pSD overlap of contact message (Cnt.g2) has no closing quote."}
dict set exceptions 857 {quote klayout "The rectangular MiM cap message (Grid Rules) has no closing quote."}
dict set exceptions 919 {noname klayout "The NPN keep-out message has empty parentheses where the rule name belongs."}

# USED RULES MAGIC DOES NOT STATE
dict set exceptions M1_c   {missing klayout "Magic checks only the one-direction Metal1 cover of contacts (M1.c1), not M1.c."}
dict set exceptions Cnt_d  {missing klayout "Magic misnames the poly cover of the poly contact Cnd.d, so no statement carries Cnt.d."}
dict set exceptions Cnt_e  {missing klayout "Magic checks the poly contact spacing to diffusion only with an edge4way rule."}
dict set exceptions NW_c   {missing klayout "Magic checks the N-well cover of P-diffusion only with an edge4way rule that spares butted varactor taps."}
dict set exceptions NW_f   {missing klayout "Magic checks the P-tap spacing to N-well only with an edge4way rule that spares butted varactor taps."}
dict set exceptions pSD_a  {missing klayout "Magic derives pSD from the diffusion types and has no pSD width rule."}
dict set exceptions pSD_b  {missing klayout "Magic derives pSD from the diffusion types and has no pSD spacing rule."}
dict set exceptions pSD_d  {missing klayout "Magic has no pSD.d statement and uses pSD.d1 only inside an edge4way sum."}
dict set exceptions pSD_e  {missing klayout "Magic checks the butted tap length only with a cifmaxwidth rule."}
dict set exceptions pSD_f  {missing klayout "Magic checks the butted tap length only with a cifmaxwidth rule."}
dict set exceptions pSD_g  {missing klayout "Magic checks the butted tap area only with a cifarea rule in CIF units."}
dict set exceptions LU_a   {missing klayout "Magic checks the distance to an N-tap only with a cifmaxwidth rule."}
dict set exceptions LU_b   {missing klayout "Magic checks the distance to a P-tap only with cifmaxwidth rules."}
dict set exceptions M1_e   {missing klayout "Magic states the wide Metal1 spacing only as a widespacing rule."}
dict set exceptions M1_e_w {missing klayout "The wide Metal1 width appears in Magic only as the unnamed widespacing threshold of 0.305 um."}
dict set exceptions pSD_d1 {missing klayout "Magic uses pSD.d1 only inside an edge4way sum and has no statement of its own."}
dict set exceptions pSD_k  {missing klayout "Magic derives pSD from the diffusion types and has no pSD area rule."}
