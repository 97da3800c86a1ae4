band dac with bias and the dco_core control mirror as load, dump nodes against iband
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/band_dac.spice
.include ../circuits/dco_core.spice
.param supply=1.8
.temp 27

* supplies
* the supply node is not called vdd, because ngspice reads a long instance line's vdd as a parameter
vsupply vpwr 0 {supply}
ven ens 0 {supply}
ren ens en 50
vdco_en dco_en 0 0

* blocks under test, ring held off
xbias en nbias vpwr 0 bias
xdac cell0
+ cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12
+ cell13 cell14 cell15 cell16 cell17 cell18 cell19 cell20 cell21 cell22 cell23 cell24
+ cell25 cell26 cell27 cell28 cell29 cell30 cell31 cell32 cell33 cell34 cell35 cell36
+ cell37 cell38 cell39 cell40 cell41 cell42 cell43 cell44 cell45 cell46 cell47 cell48
+ cell49 cell50 cell51 cell52 cell53 cell54 cell55 cell56 cell57 cell58 cell59 cell60
+ cell61 cell62 cell63 cell64 cell65 cell66 cell67 cell68 cell69 cell70 cell71 cell72
+ cell73 cell74 cell75 cell76 cell77 cell78 cell79 cell80 cell81 cell82 cell83 cell84
+ cell85 cell86 cell87 cell88 cell89 cell90 cell91 cell92 cell93 cell94 cell95 cell96
+ cell97 cell98 cell99 cell100 cell101 cell102 cell103 cell104 cell105 cell106 cell107 cell108
+ cell109 cell110 cell111 cell112 cell113 cell114 cell115 cell116 cell117 cell118 cell119 cell120
+ cell121 cell122 cell123 cell124 cell125 cell126 cell127 cell128 cell129 cell130 cell131 cell132
+ cell133 cell134 cell135 cell136 cell137 cell138 cell139 cell140 cell141 cell142 cell143 cell144
+ cell145 cell146 cell147 cell148 cell149 cell150 cell151 cell152 cell153 cell154 cell155 cell156
+ cell157 cell158 cell159 cell160 cell161 cell162 cell163 cell164 cell165 cell166 cell167 cell168
+ cell169 cell170 cell171 cell172 cell173 cell174 cell175 cell176 cell177 cell178 cell179 cell180
+ cell181 cell182 cell183 cell184 cell185 cell186 cell187 cell188 cell189 cell190 cell191 cell192
+ cell193 cell194 cell195 cell196 cell197 cell198 cell199 cell200 cell201 cell202 cell203 cell204
+ cell205 cell206 cell207 cell208 cell209 cell210 cell211 cell212 cell213 cell214 cell215 cell216
+ cell217 cell218 cell219 cell220 cell221 cell222 cell223 cell224 cell225 cell226 cell227 cell228
+ cell229 cell230 cell231 cell232 cell233 cell234 cell235 cell236 cell237 cell238 cell239 cell240
+ cell241 cell242 cell243 cell244 cell245 cell246 cell247 cell248 cell249 cell250 cell251 cell252
+ cell253 cell254 cell255 cell256 cell257 cell258 cell259 cell260 cell261 cell262 cell263 cell264
+ cell265 cell266 cell267 cell268 cell269 cell270 cell271 cell272 cell273 cell274 cell275 cell276
+ cell277 cell278 cell279 cell280 cell281 cell282 cell283 cell284 cell285 cell286 cell287 cell288
+ cell289 cell290 cell291 cell292 cell293 cell294 cell295 cell296 cell297 cell298 cell299 cell300
+ cell301 cell302 cell303 cell304 cell305 cell306 cell307 cell308 cell309 cell310 cell311 cell312
+ cell313 cell314 cell315 cell316 cell317 cell318 cell319 cell320 cell321 cell322 cell323 cell324
+ cell325 cell326 cell327 cell328 cell329 cell330 cell331 cell332 cell333 cell334 cell335 cell336
+ cell337 cell338 cell339 cell340 cell341 cell342 cell343 cell344 cell345 cell346 cell347 cell348
+ cell349 cell350 cell351 cell352 cell353 cell354 cell355 cell356 cell357 cell358 cell359 cell360
+ cell361 cell362 cell363 cell364 cell365 cell366 cell367 cell368 cell369 cell370 cell371 cell372
+ cell373 cell374 cell375 cell376 cell377 cell378 cell379 cell380 cell381 cell382 cell383 cell384
+ cell385 cell386 cell387 cell388 cell389 cell390 cell391 cell392 cell393 cell394 cell395 cell396
+ cell397 cell398 cell399 cell400 cell401 cell402 cell403 cell404 cell405 cell406 cell407 cell408
+ cell409 cell410 cell411 cell412 cell413 cell414 cell415 cell416 cell417 cell418 cell419 cell420
+ cell421 cell422 cell423 cell424 cell425 cell426 cell427 cell428 cell429 cell430 cell431 cell432
+ cell433 cell434 cell435 cell436 cell437 cell438 cell439 cell440 cell441 cell442 cell443 cell444
+ cell445 cell446 cell447 cell448 cell449 cell450 cell451 cell452 cell453 cell454 cell455 cell456
+ cell457 cell458 cell459 cell460 cell461 cell462 cell463 cell464 cell465 cell466 cell467 cell468
+ cell469 cell470 cell471 cell472 cell473 cell474 cell475 cell476 cell477 cell478 cell479 cell480
+ cell481 cell482 cell483 cell484 cell485 cell486 cell487 cell488 cell489 cell490 cell491 cell492
+ cell493 cell494 cell495 cell496 cell497 cell498 cell499 cell500 cell501 cell502 cell503
+ nbias iband vpwr 0 band_dac
xdco fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 iband nbias dco_en ck ck_div ck_pre vpwr 0 dco_core

* fine code 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine6 fine6 0 0
vfine7 fine7 0 0
vfine8 fine8 0 0
vfine9 fine9 0 0
vfine10 fine10 0 0
vfine11 fine11 0 0
vfine12 fine12 0 0
vfine13 fine13 0 0
vfine14 fine14 0 0
vfine15 fine15 0 0
vfine16 fine16 0 0
vfine17 fine17 0 0
vfine18 fine18 0 0
vfine19 fine19 0 0
vfine20 fine20 0 0
vfine21 fine21 0 0

* array cells, all off
vcell0 cell0 0 0
vcell1 cell1 0 0
vcell2 cell2 0 0
vcell3 cell3 0 0
vcell4 cell4 0 0
vcell5 cell5 0 0
vcell6 cell6 0 0
vcell7 cell7 0 0
vcell8 cell8 0 0
vcell9 cell9 0 0
vcell10 cell10 0 0
vcell11 cell11 0 0
vcell12 cell12 0 0
vcell13 cell13 0 0
vcell14 cell14 0 0
vcell15 cell15 0 0
vcell16 cell16 0 0
vcell17 cell17 0 0
vcell18 cell18 0 0
vcell19 cell19 0 0
vcell20 cell20 0 0
vcell21 cell21 0 0
vcell22 cell22 0 0
vcell23 cell23 0 0
vcell24 cell24 0 0
vcell25 cell25 0 0
vcell26 cell26 0 0
vcell27 cell27 0 0
vcell28 cell28 0 0
vcell29 cell29 0 0
vcell30 cell30 0 0
vcell31 cell31 0 0
vcell32 cell32 0 0
vcell33 cell33 0 0
vcell34 cell34 0 0
vcell35 cell35 0 0
vcell36 cell36 0 0
vcell37 cell37 0 0
vcell38 cell38 0 0
vcell39 cell39 0 0
vcell40 cell40 0 0
vcell41 cell41 0 0
vcell42 cell42 0 0
vcell43 cell43 0 0
vcell44 cell44 0 0
vcell45 cell45 0 0
vcell46 cell46 0 0
vcell47 cell47 0 0
vcell48 cell48 0 0
vcell49 cell49 0 0
vcell50 cell50 0 0
vcell51 cell51 0 0
vcell52 cell52 0 0
vcell53 cell53 0 0
vcell54 cell54 0 0
vcell55 cell55 0 0
vcell56 cell56 0 0
vcell57 cell57 0 0
vcell58 cell58 0 0
vcell59 cell59 0 0
vcell60 cell60 0 0
vcell61 cell61 0 0
vcell62 cell62 0 0
vcell63 cell63 0 0
vcell64 cell64 0 0
vcell65 cell65 0 0
vcell66 cell66 0 0
vcell67 cell67 0 0
vcell68 cell68 0 0
vcell69 cell69 0 0
vcell70 cell70 0 0
vcell71 cell71 0 0
vcell72 cell72 0 0
vcell73 cell73 0 0
vcell74 cell74 0 0
vcell75 cell75 0 0
vcell76 cell76 0 0
vcell77 cell77 0 0
vcell78 cell78 0 0
vcell79 cell79 0 0
vcell80 cell80 0 0
vcell81 cell81 0 0
vcell82 cell82 0 0
vcell83 cell83 0 0
vcell84 cell84 0 0
vcell85 cell85 0 0
vcell86 cell86 0 0
vcell87 cell87 0 0
vcell88 cell88 0 0
vcell89 cell89 0 0
vcell90 cell90 0 0
vcell91 cell91 0 0
vcell92 cell92 0 0
vcell93 cell93 0 0
vcell94 cell94 0 0
vcell95 cell95 0 0
vcell96 cell96 0 0
vcell97 cell97 0 0
vcell98 cell98 0 0
vcell99 cell99 0 0
vcell100 cell100 0 0
vcell101 cell101 0 0
vcell102 cell102 0 0
vcell103 cell103 0 0
vcell104 cell104 0 0
vcell105 cell105 0 0
vcell106 cell106 0 0
vcell107 cell107 0 0
vcell108 cell108 0 0
vcell109 cell109 0 0
vcell110 cell110 0 0
vcell111 cell111 0 0
vcell112 cell112 0 0
vcell113 cell113 0 0
vcell114 cell114 0 0
vcell115 cell115 0 0
vcell116 cell116 0 0
vcell117 cell117 0 0
vcell118 cell118 0 0
vcell119 cell119 0 0
vcell120 cell120 0 0
vcell121 cell121 0 0
vcell122 cell122 0 0
vcell123 cell123 0 0
vcell124 cell124 0 0
vcell125 cell125 0 0
vcell126 cell126 0 0
vcell127 cell127 0 0
vcell128 cell128 0 0
vcell129 cell129 0 0
vcell130 cell130 0 0
vcell131 cell131 0 0
vcell132 cell132 0 0
vcell133 cell133 0 0
vcell134 cell134 0 0
vcell135 cell135 0 0
vcell136 cell136 0 0
vcell137 cell137 0 0
vcell138 cell138 0 0
vcell139 cell139 0 0
vcell140 cell140 0 0
vcell141 cell141 0 0
vcell142 cell142 0 0
vcell143 cell143 0 0
vcell144 cell144 0 0
vcell145 cell145 0 0
vcell146 cell146 0 0
vcell147 cell147 0 0
vcell148 cell148 0 0
vcell149 cell149 0 0
vcell150 cell150 0 0
vcell151 cell151 0 0
vcell152 cell152 0 0
vcell153 cell153 0 0
vcell154 cell154 0 0
vcell155 cell155 0 0
vcell156 cell156 0 0
vcell157 cell157 0 0
vcell158 cell158 0 0
vcell159 cell159 0 0
vcell160 cell160 0 0
vcell161 cell161 0 0
vcell162 cell162 0 0
vcell163 cell163 0 0
vcell164 cell164 0 0
vcell165 cell165 0 0
vcell166 cell166 0 0
vcell167 cell167 0 0
vcell168 cell168 0 0
vcell169 cell169 0 0
vcell170 cell170 0 0
vcell171 cell171 0 0
vcell172 cell172 0 0
vcell173 cell173 0 0
vcell174 cell174 0 0
vcell175 cell175 0 0
vcell176 cell176 0 0
vcell177 cell177 0 0
vcell178 cell178 0 0
vcell179 cell179 0 0
vcell180 cell180 0 0
vcell181 cell181 0 0
vcell182 cell182 0 0
vcell183 cell183 0 0
vcell184 cell184 0 0
vcell185 cell185 0 0
vcell186 cell186 0 0
vcell187 cell187 0 0
vcell188 cell188 0 0
vcell189 cell189 0 0
vcell190 cell190 0 0
vcell191 cell191 0 0
vcell192 cell192 0 0
vcell193 cell193 0 0
vcell194 cell194 0 0
vcell195 cell195 0 0
vcell196 cell196 0 0
vcell197 cell197 0 0
vcell198 cell198 0 0
vcell199 cell199 0 0
vcell200 cell200 0 0
vcell201 cell201 0 0
vcell202 cell202 0 0
vcell203 cell203 0 0
vcell204 cell204 0 0
vcell205 cell205 0 0
vcell206 cell206 0 0
vcell207 cell207 0 0
vcell208 cell208 0 0
vcell209 cell209 0 0
vcell210 cell210 0 0
vcell211 cell211 0 0
vcell212 cell212 0 0
vcell213 cell213 0 0
vcell214 cell214 0 0
vcell215 cell215 0 0
vcell216 cell216 0 0
vcell217 cell217 0 0
vcell218 cell218 0 0
vcell219 cell219 0 0
vcell220 cell220 0 0
vcell221 cell221 0 0
vcell222 cell222 0 0
vcell223 cell223 0 0
vcell224 cell224 0 0
vcell225 cell225 0 0
vcell226 cell226 0 0
vcell227 cell227 0 0
vcell228 cell228 0 0
vcell229 cell229 0 0
vcell230 cell230 0 0
vcell231 cell231 0 0
vcell232 cell232 0 0
vcell233 cell233 0 0
vcell234 cell234 0 0
vcell235 cell235 0 0
vcell236 cell236 0 0
vcell237 cell237 0 0
vcell238 cell238 0 0
vcell239 cell239 0 0
vcell240 cell240 0 0
vcell241 cell241 0 0
vcell242 cell242 0 0
vcell243 cell243 0 0
vcell244 cell244 0 0
vcell245 cell245 0 0
vcell246 cell246 0 0
vcell247 cell247 0 0
vcell248 cell248 0 0
vcell249 cell249 0 0
vcell250 cell250 0 0
vcell251 cell251 0 0
vcell252 cell252 0 0
vcell253 cell253 0 0
vcell254 cell254 0 0
vcell255 cell255 0 0
vcell256 cell256 0 0
vcell257 cell257 0 0
vcell258 cell258 0 0
vcell259 cell259 0 0
vcell260 cell260 0 0
vcell261 cell261 0 0
vcell262 cell262 0 0
vcell263 cell263 0 0
vcell264 cell264 0 0
vcell265 cell265 0 0
vcell266 cell266 0 0
vcell267 cell267 0 0
vcell268 cell268 0 0
vcell269 cell269 0 0
vcell270 cell270 0 0
vcell271 cell271 0 0
vcell272 cell272 0 0
vcell273 cell273 0 0
vcell274 cell274 0 0
vcell275 cell275 0 0
vcell276 cell276 0 0
vcell277 cell277 0 0
vcell278 cell278 0 0
vcell279 cell279 0 0
vcell280 cell280 0 0
vcell281 cell281 0 0
vcell282 cell282 0 0
vcell283 cell283 0 0
vcell284 cell284 0 0
vcell285 cell285 0 0
vcell286 cell286 0 0
vcell287 cell287 0 0
vcell288 cell288 0 0
vcell289 cell289 0 0
vcell290 cell290 0 0
vcell291 cell291 0 0
vcell292 cell292 0 0
vcell293 cell293 0 0
vcell294 cell294 0 0
vcell295 cell295 0 0
vcell296 cell296 0 0
vcell297 cell297 0 0
vcell298 cell298 0 0
vcell299 cell299 0 0
vcell300 cell300 0 0
vcell301 cell301 0 0
vcell302 cell302 0 0
vcell303 cell303 0 0
vcell304 cell304 0 0
vcell305 cell305 0 0
vcell306 cell306 0 0
vcell307 cell307 0 0
vcell308 cell308 0 0
vcell309 cell309 0 0
vcell310 cell310 0 0
vcell311 cell311 0 0
vcell312 cell312 0 0
vcell313 cell313 0 0
vcell314 cell314 0 0
vcell315 cell315 0 0
vcell316 cell316 0 0
vcell317 cell317 0 0
vcell318 cell318 0 0
vcell319 cell319 0 0
vcell320 cell320 0 0
vcell321 cell321 0 0
vcell322 cell322 0 0
vcell323 cell323 0 0
vcell324 cell324 0 0
vcell325 cell325 0 0
vcell326 cell326 0 0
vcell327 cell327 0 0
vcell328 cell328 0 0
vcell329 cell329 0 0
vcell330 cell330 0 0
vcell331 cell331 0 0
vcell332 cell332 0 0
vcell333 cell333 0 0
vcell334 cell334 0 0
vcell335 cell335 0 0
vcell336 cell336 0 0
vcell337 cell337 0 0
vcell338 cell338 0 0
vcell339 cell339 0 0
vcell340 cell340 0 0
vcell341 cell341 0 0
vcell342 cell342 0 0
vcell343 cell343 0 0
vcell344 cell344 0 0
vcell345 cell345 0 0
vcell346 cell346 0 0
vcell347 cell347 0 0
vcell348 cell348 0 0
vcell349 cell349 0 0
vcell350 cell350 0 0
vcell351 cell351 0 0
vcell352 cell352 0 0
vcell353 cell353 0 0
vcell354 cell354 0 0
vcell355 cell355 0 0
vcell356 cell356 0 0
vcell357 cell357 0 0
vcell358 cell358 0 0
vcell359 cell359 0 0
vcell360 cell360 0 0
vcell361 cell361 0 0
vcell362 cell362 0 0
vcell363 cell363 0 0
vcell364 cell364 0 0
vcell365 cell365 0 0
vcell366 cell366 0 0
vcell367 cell367 0 0
vcell368 cell368 0 0
vcell369 cell369 0 0
vcell370 cell370 0 0
vcell371 cell371 0 0
vcell372 cell372 0 0
vcell373 cell373 0 0
vcell374 cell374 0 0
vcell375 cell375 0 0
vcell376 cell376 0 0
vcell377 cell377 0 0
vcell378 cell378 0 0
vcell379 cell379 0 0
vcell380 cell380 0 0
vcell381 cell381 0 0
vcell382 cell382 0 0
vcell383 cell383 0 0
vcell384 cell384 0 0
vcell385 cell385 0 0
vcell386 cell386 0 0
vcell387 cell387 0 0
vcell388 cell388 0 0
vcell389 cell389 0 0
vcell390 cell390 0 0
vcell391 cell391 0 0
vcell392 cell392 0 0
vcell393 cell393 0 0
vcell394 cell394 0 0
vcell395 cell395 0 0
vcell396 cell396 0 0
vcell397 cell397 0 0
vcell398 cell398 0 0
vcell399 cell399 0 0
vcell400 cell400 0 0
vcell401 cell401 0 0
vcell402 cell402 0 0
vcell403 cell403 0 0
vcell404 cell404 0 0
vcell405 cell405 0 0
vcell406 cell406 0 0
vcell407 cell407 0 0
vcell408 cell408 0 0
vcell409 cell409 0 0
vcell410 cell410 0 0
vcell411 cell411 0 0
vcell412 cell412 0 0
vcell413 cell413 0 0
vcell414 cell414 0 0
vcell415 cell415 0 0
vcell416 cell416 0 0
vcell417 cell417 0 0
vcell418 cell418 0 0
vcell419 cell419 0 0
vcell420 cell420 0 0
vcell421 cell421 0 0
vcell422 cell422 0 0
vcell423 cell423 0 0
vcell424 cell424 0 0
vcell425 cell425 0 0
vcell426 cell426 0 0
vcell427 cell427 0 0
vcell428 cell428 0 0
vcell429 cell429 0 0
vcell430 cell430 0 0
vcell431 cell431 0 0
vcell432 cell432 0 0
vcell433 cell433 0 0
vcell434 cell434 0 0
vcell435 cell435 0 0
vcell436 cell436 0 0
vcell437 cell437 0 0
vcell438 cell438 0 0
vcell439 cell439 0 0
vcell440 cell440 0 0
vcell441 cell441 0 0
vcell442 cell442 0 0
vcell443 cell443 0 0
vcell444 cell444 0 0
vcell445 cell445 0 0
vcell446 cell446 0 0
vcell447 cell447 0 0
vcell448 cell448 0 0
vcell449 cell449 0 0
vcell450 cell450 0 0
vcell451 cell451 0 0
vcell452 cell452 0 0
vcell453 cell453 0 0
vcell454 cell454 0 0
vcell455 cell455 0 0
vcell456 cell456 0 0
vcell457 cell457 0 0
vcell458 cell458 0 0
vcell459 cell459 0 0
vcell460 cell460 0 0
vcell461 cell461 0 0
vcell462 cell462 0 0
vcell463 cell463 0 0
vcell464 cell464 0 0
vcell465 cell465 0 0
vcell466 cell466 0 0
vcell467 cell467 0 0
vcell468 cell468 0 0
vcell469 cell469 0 0
vcell470 cell470 0 0
vcell471 cell471 0 0
vcell472 cell472 0 0
vcell473 cell473 0 0
vcell474 cell474 0 0
vcell475 cell475 0 0
vcell476 cell476 0 0
vcell477 cell477 0 0
vcell478 cell478 0 0
vcell479 cell479 0 0
vcell480 cell480 0 0
vcell481 cell481 0 0
vcell482 cell482 0 0
vcell483 cell483 0 0
vcell484 cell484 0 0
vcell485 cell485 0 0
vcell486 cell486 0 0
vcell487 cell487 0 0
vcell488 cell488 0 0
vcell489 cell489 0 0
vcell490 cell490 0 0
vcell491 cell491 0 0
vcell492 cell492 0 0
vcell493 cell493 0 0
vcell494 cell494 0 0
vcell495 cell495 0 0
vcell496 cell496 0 0
vcell497 cell497 0 0
vcell498 cell498 0 0
vcell499 cell499 0 0
vcell500 cell500 0 0
vcell501 cell501 0 0
vcell502 cell502 0 0
vcell503 cell503 0 0

.control
op
let measured = v(vpwr)
set supply = $&measured
setplot const
* cells on at each point, band 0 up to the whole array
set points = ( 0 1 2 3 248 256 496 504 )
let current = vector(8)
let offset = vector(8)
let level = vector(8)
let previous = 0
let k = 0
foreach count $points
  let i = previous
  while i < $count
    alter vcell$&i dc = $supply
    let i = i + 1
  end
  let previous = $count
  op
  let measured = -i(vsupply)
  set total = $&measured
  let measured = max(abs(v(xdac.dump) - v(iband)), abs(v(xdco.dump) - v(iband)))
  set away = $&measured
  let measured = v(iband)
  set iband_v = $&measured
  let measured = v(vpwr) - v(iband)
  set diode = $&measured
  setplot const
  let current[k] = $total
  let offset[k] = $away
  let level[k] = $iband_v
  let k = k + 1
end

let dump_offset_mv = vecmax(offset) * 1e3
let supply_current_ma = mean(current) * 1e3
let supply_spread_pct = 100 * (vecmax(current) - vecmin(current)) / mean(current)
let iband_v_low = level[0]
let iband_v_top = level[7]
let diode_vsg_top = $diode
print dump_offset_mv supply_current_ma supply_spread_pct iband_v_low iband_v_top diode_vsg_top
.endc
.end
