.subckt bugalo_analog ref
+ cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11
+ cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 cell20 cell21 cell22 cell23
+ cell24 cell25 cell26 cell27 cell28 cell29 cell30 cell31 cell32 cell33 cell34 cell35
+ cell36 cell37 cell38 cell39 cell40 cell41 cell42 cell43 cell44 cell45 cell46 cell47
+ cell48 cell49 cell50 cell51 cell52 cell53 cell54 cell55 cell56 cell57 cell58 cell59
+ cell60 cell61 cell62 cell63 cell64 cell65 cell66 cell67 cell68 cell69 cell70 cell71
+ cell72 cell73 cell74 cell75 cell76 cell77 cell78 cell79 cell80 cell81 cell82 cell83
+ cell84 cell85 cell86 cell87 cell88 cell89 cell90 cell91 cell92 cell93 cell94 cell95
+ cell96 cell97 cell98 cell99 cell100 cell101 cell102 cell103 cell104 cell105 cell106 cell107
+ cell108 cell109 cell110 cell111 cell112 cell113 cell114 cell115 cell116 cell117 cell118 cell119
+ cell120 cell121 cell122 cell123 cell124 cell125 cell126 cell127 cell128 cell129 cell130 cell131
+ cell132 cell133 cell134 cell135 cell136 cell137 cell138 cell139 cell140 cell141 cell142 cell143
+ cell144 cell145 cell146 cell147 cell148 cell149 cell150 cell151 cell152 cell153 cell154 cell155
+ cell156 cell157 cell158 cell159 cell160 cell161 cell162 cell163 cell164 cell165 cell166 cell167
+ cell168 cell169 cell170 cell171 cell172 cell173 cell174 cell175 cell176 cell177 cell178 cell179
+ cell180 cell181 cell182 cell183 cell184 cell185 cell186 cell187 cell188 cell189 cell190 cell191
+ cell192 cell193 cell194 cell195 cell196 cell197 cell198 cell199 cell200 cell201 cell202 cell203
+ cell204 cell205 cell206 cell207 cell208 cell209 cell210 cell211 cell212 cell213 cell214 cell215
+ cell216 cell217 cell218 cell219 cell220 cell221 cell222 cell223 cell224 cell225 cell226 cell227
+ cell228 cell229 cell230 cell231 cell232 cell233 cell234 cell235 cell236 cell237 cell238 cell239
+ cell240 cell241 cell242 cell243 cell244 cell245 cell246 cell247 cell248 cell249 cell250 cell251
+ cell252 cell253 cell254 cell255 cell256 cell257 cell258 cell259 cell260 cell261 cell262 cell263
+ cell264 cell265 cell266 cell267 cell268 cell269 cell270 cell271 cell272 cell273 cell274 cell275
+ cell276 cell277 cell278 cell279 cell280 cell281 cell282 cell283 cell284 cell285 cell286 cell287
+ cell288 cell289 cell290 cell291 cell292 cell293 cell294 cell295 cell296 cell297 cell298 cell299
+ cell300 cell301 cell302 cell303 cell304 cell305 cell306 cell307 cell308 cell309 cell310 cell311
+ cell312 cell313 cell314 cell315 cell316 cell317 cell318 cell319 cell320 cell321 cell322 cell323
+ cell324 cell325 cell326 cell327 cell328 cell329 cell330 cell331 cell332 cell333 cell334 cell335
+ cell336 cell337 cell338 cell339 cell340 cell341 cell342 cell343 cell344 cell345 cell346 cell347
+ cell348 cell349 cell350 cell351 cell352 cell353 cell354 cell355 cell356 cell357 cell358 cell359
+ cell360 cell361 cell362 cell363 cell364 cell365 cell366 cell367 cell368 cell369 cell370 cell371
+ cell372 cell373 cell374 cell375 cell376 cell377 cell378 cell379 cell380 cell381 cell382 cell383
+ cell384 cell385 cell386 cell387 cell388 cell389 cell390 cell391 cell392 cell393 cell394 cell395
+ cell396 cell397 cell398 cell399 cell400 cell401 cell402 cell403 cell404 cell405 cell406 cell407
+ cell408 cell409 cell410 cell411 cell412 cell413 cell414 cell415 cell416 cell417 cell418 cell419
+ cell420 cell421 cell422 cell423 cell424 cell425 cell426 cell427 cell428 cell429 cell430 cell431
+ cell432 cell433 cell434 cell435 cell436 cell437 cell438 cell439 cell440 cell441 cell442 cell443
+ cell444 cell445 cell446 cell447 cell448 cell449 cell450 cell451 cell452 cell453 cell454 cell455
+ cell456 cell457 cell458 cell459 cell460 cell461 cell462 cell463 cell464 cell465 cell466 cell467
+ cell468 cell469 cell470 cell471 cell472 cell473 cell474 cell475 cell476 cell477 cell478 cell479
+ cell480 cell481 cell482 cell483 cell484 cell485 cell486 cell487 cell488 cell489 cell490 cell491
+ cell492 cell493 cell494 cell495 cell496 cell497 cell498 cell499 cell500 cell501 cell502 cell503
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21
+ bias_en dco_en presc_en div_rst n0 n1 dec fb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck clk_out supply ground

xbias bias_en nbias supply ground bias
xband_dac cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11
+ cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 cell20 cell21 cell22 cell23
+ cell24 cell25 cell26 cell27 cell28 cell29 cell30 cell31 cell32 cell33 cell34 cell35
+ cell36 cell37 cell38 cell39 cell40 cell41 cell42 cell43 cell44 cell45 cell46 cell47
+ cell48 cell49 cell50 cell51 cell52 cell53 cell54 cell55 cell56 cell57 cell58 cell59
+ cell60 cell61 cell62 cell63 cell64 cell65 cell66 cell67 cell68 cell69 cell70 cell71
+ cell72 cell73 cell74 cell75 cell76 cell77 cell78 cell79 cell80 cell81 cell82 cell83
+ cell84 cell85 cell86 cell87 cell88 cell89 cell90 cell91 cell92 cell93 cell94 cell95
+ cell96 cell97 cell98 cell99 cell100 cell101 cell102 cell103 cell104 cell105 cell106 cell107
+ cell108 cell109 cell110 cell111 cell112 cell113 cell114 cell115 cell116 cell117 cell118 cell119
+ cell120 cell121 cell122 cell123 cell124 cell125 cell126 cell127 cell128 cell129 cell130 cell131
+ cell132 cell133 cell134 cell135 cell136 cell137 cell138 cell139 cell140 cell141 cell142 cell143
+ cell144 cell145 cell146 cell147 cell148 cell149 cell150 cell151 cell152 cell153 cell154 cell155
+ cell156 cell157 cell158 cell159 cell160 cell161 cell162 cell163 cell164 cell165 cell166 cell167
+ cell168 cell169 cell170 cell171 cell172 cell173 cell174 cell175 cell176 cell177 cell178 cell179
+ cell180 cell181 cell182 cell183 cell184 cell185 cell186 cell187 cell188 cell189 cell190 cell191
+ cell192 cell193 cell194 cell195 cell196 cell197 cell198 cell199 cell200 cell201 cell202 cell203
+ cell204 cell205 cell206 cell207 cell208 cell209 cell210 cell211 cell212 cell213 cell214 cell215
+ cell216 cell217 cell218 cell219 cell220 cell221 cell222 cell223 cell224 cell225 cell226 cell227
+ cell228 cell229 cell230 cell231 cell232 cell233 cell234 cell235 cell236 cell237 cell238 cell239
+ cell240 cell241 cell242 cell243 cell244 cell245 cell246 cell247 cell248 cell249 cell250 cell251
+ cell252 cell253 cell254 cell255 cell256 cell257 cell258 cell259 cell260 cell261 cell262 cell263
+ cell264 cell265 cell266 cell267 cell268 cell269 cell270 cell271 cell272 cell273 cell274 cell275
+ cell276 cell277 cell278 cell279 cell280 cell281 cell282 cell283 cell284 cell285 cell286 cell287
+ cell288 cell289 cell290 cell291 cell292 cell293 cell294 cell295 cell296 cell297 cell298 cell299
+ cell300 cell301 cell302 cell303 cell304 cell305 cell306 cell307 cell308 cell309 cell310 cell311
+ cell312 cell313 cell314 cell315 cell316 cell317 cell318 cell319 cell320 cell321 cell322 cell323
+ cell324 cell325 cell326 cell327 cell328 cell329 cell330 cell331 cell332 cell333 cell334 cell335
+ cell336 cell337 cell338 cell339 cell340 cell341 cell342 cell343 cell344 cell345 cell346 cell347
+ cell348 cell349 cell350 cell351 cell352 cell353 cell354 cell355 cell356 cell357 cell358 cell359
+ cell360 cell361 cell362 cell363 cell364 cell365 cell366 cell367 cell368 cell369 cell370 cell371
+ cell372 cell373 cell374 cell375 cell376 cell377 cell378 cell379 cell380 cell381 cell382 cell383
+ cell384 cell385 cell386 cell387 cell388 cell389 cell390 cell391 cell392 cell393 cell394 cell395
+ cell396 cell397 cell398 cell399 cell400 cell401 cell402 cell403 cell404 cell405 cell406 cell407
+ cell408 cell409 cell410 cell411 cell412 cell413 cell414 cell415 cell416 cell417 cell418 cell419
+ cell420 cell421 cell422 cell423 cell424 cell425 cell426 cell427 cell428 cell429 cell430 cell431
+ cell432 cell433 cell434 cell435 cell436 cell437 cell438 cell439 cell440 cell441 cell442 cell443
+ cell444 cell445 cell446 cell447 cell448 cell449 cell450 cell451 cell452 cell453 cell454 cell455
+ cell456 cell457 cell458 cell459 cell460 cell461 cell462 cell463 cell464 cell465 cell466 cell467
+ cell468 cell469 cell470 cell471 cell472 cell473 cell474 cell475 cell476 cell477 cell478 cell479
+ cell480 cell481 cell482 cell483 cell484 cell485 cell486 cell487 cell488 cell489 cell490 cell491
+ cell492 cell493 cell494 cell495 cell496 cell497 cell498 cell499 cell500 cell501 cell502 cell503
+ nbias iband supply ground band_dac
xdco_core fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21
+ iband nbias dco_en ck ck_div ck_pre supply ground dco_core
xdivider ck_div div_rst n0 n1 fb supply ground divider
xprescaler ck_pre presc_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 supply ground prescaler
xclock_buffer ck clk_out supply ground clock_buffer
xdetector ref fb dec supply ground detector

* wire estimates
cw_ck ck ground 5f
cw_ck_div ck_div ground 5f
cw_ck_pre ck_pre ground 5f
cw_fb fb ground 5f
cw_iband iband ground 20f
.ends bugalo_analog
