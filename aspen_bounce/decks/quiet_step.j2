* triangle of base {{ '%.4g'|format(width) }} s and height {{ '%.4g'|format(height) }} V on {{ rail }}, from {{ rest }} V to {{ peak }} V
alter @vnoise[pwl] = [ 0 {{ rest }} {{ start }} {{ rest }} {{ start + width / 2 }} {{ peak }} {{ start + width }} {{ rest }} ]
tran {{ step }} {{ stop }}
meas tran pad_rest find v(pad) at={{ start }}
meas tran rest find v(p2c) at={{ start }}
meas tran extreme {{ 'max' if side == 'low' else 'min' }} v(p2c) from={{ start }} to={{ stop }}
meas tran node {{ 'max' if side == 'low' else 'min' }} v(pad_rx) from={{ start }} to={{ stop }}
meas tran end find v(p2c) at={{ end }}
echo "pad_rest = $&pad_rest"
echo "rest = $&rest"
echo "extreme = $&extreme"
echo "node = $&node"
echo "end = $&end"
destroy all
