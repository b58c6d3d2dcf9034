* delay line of sixteen cells, input cell and dummy load
.subckt delay_line inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vbn vbp vddl vss

* input cell
X0 inp inn t0p t0n vbn vbp vddl vss delay_cell

* counted stages
X1 t0p t0n t1p t1n vbn vbp vddl vss delay_cell
X2 t1p t1n t2p t2n vbn vbp vddl vss delay_cell
X3 t2p t2n t3p t3n vbn vbp vddl vss delay_cell
X4 t3p t3n t4p t4n vbn vbp vddl vss delay_cell
X5 t4p t4n t5p t5n vbn vbp vddl vss delay_cell
X6 t5p t5n t6p t6n vbn vbp vddl vss delay_cell
X7 t6p t6n t7p t7n vbn vbp vddl vss delay_cell
X8 t7p t7n t8p t8n vbn vbp vddl vss delay_cell
X9 t8p t8n t9p t9n vbn vbp vddl vss delay_cell
X10 t9p t9n t10p t10n vbn vbp vddl vss delay_cell
X11 t10p t10n t11p t11n vbn vbp vddl vss delay_cell
X12 t11p t11n t12p t12n vbn vbp vddl vss delay_cell
X13 t12p t12n t13p t13n vbn vbp vddl vss delay_cell
X14 t13p t13n t14p t14n vbn vbp vddl vss delay_cell
X15 t14p t14n t15p t15n vbn vbp vddl vss delay_cell
X16 t15p t15n t16p t16n vbn vbp vddl vss delay_cell

* dummy load on the last tap
XDUMMY t16p t16n dump dumn vbn vbp vddl vss delay_cell
CWDP dump vss 2f $ wire, 15 um
CWDN dumn vss 2f $ wire, 15 um

* tap wires to the next cell and the phase buffer
CW0P t0p vss 7f $ wire, 45 um
CW0N t0n vss 7f $ wire, 45 um
CW1P t1p vss 7f $ wire, 45 um
CW1N t1n vss 7f $ wire, 45 um
CW2P t2p vss 7f $ wire, 45 um
CW2N t2n vss 7f $ wire, 45 um
CW3P t3p vss 7f $ wire, 45 um
CW3N t3n vss 7f $ wire, 45 um
CW4P t4p vss 7f $ wire, 45 um
CW4N t4n vss 7f $ wire, 45 um
CW5P t5p vss 7f $ wire, 45 um
CW5N t5n vss 7f $ wire, 45 um
CW6P t6p vss 7f $ wire, 45 um
CW6N t6n vss 7f $ wire, 45 um
CW7P t7p vss 7f $ wire, 45 um
CW7N t7n vss 7f $ wire, 45 um
CW8P t8p vss 7f $ wire, 45 um
CW8N t8n vss 7f $ wire, 45 um
CW9P t9p vss 7f $ wire, 45 um
CW9N t9n vss 7f $ wire, 45 um
CW10P t10p vss 7f $ wire, 45 um
CW10N t10n vss 7f $ wire, 45 um
CW11P t11p vss 7f $ wire, 45 um
CW11N t11n vss 7f $ wire, 45 um
CW12P t12p vss 7f $ wire, 45 um
CW12N t12n vss 7f $ wire, 45 um
CW13P t13p vss 7f $ wire, 45 um
CW13N t13n vss 7f $ wire, 45 um
CW14P t14p vss 7f $ wire, 45 um
CW14N t14n vss 7f $ wire, 45 um
CW15P t15p vss 7f $ wire, 45 um
CW15N t15n vss 7f $ wire, 45 um
CW16P t16p vss 7f $ wire, 45 um
CW16N t16n vss 7f $ wire, 45 um

* bias rails along the line
CWVBN vbn vss 60f $ wire, 400 um
CWVBP vbp vss 60f $ wire, 400 um
.ends delay_line
