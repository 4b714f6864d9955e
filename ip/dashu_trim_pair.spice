* On-time trim pair: hierarchy only
*
* One dashu_on_trim a phase, each reading the other's output, so that each
* copy's rising edge waits until the other's output has fallen (break before
* make). Every assembly of the macro takes the pair from here, so the
* cross-connection is written once.
.subckt dashu_trim_pair phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd vss
xtrim_p phase_p trim_n on_trim0 on_trim1 on_trim2 trim_p vdd vss dashu_on_trim
xtrim_n phase_n trim_p on_trim0 on_trim1 on_trim2 trim_n vdd vss dashu_on_trim
.ends dashu_trim_pair
