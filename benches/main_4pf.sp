* main_4pf: the main bench with every sampled load doubled to 4 pF
* The circuit and its analysis are main's own. The first control block sets the load and reparses
* before main's block runs, so the two decks cannot drift apart.
.control
alterparam sampled_outputs cload=4p
reset
.endc
.include main.sp
.end
