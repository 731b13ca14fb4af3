* triangle of base {{ '%.4g'|format(width) }} s and height {{ '%.4g'|format(height) }} V from {{ rest }} V
alter @vnoise[pwl] = [ 0 {{ rest }} {{ start }} {{ rest }} {{ start + width / 2 }} {{ peak }} {{ start + width }} {{ rest }} ]
tran {{ step }} {{ stop }}
meas tran rest find v({{ output }}) at={{ start }}
meas tran extreme {{ 'max' if side == 'low' else 'min' }} v({{ output }}) from={{ start }} to={{ stop }}
meas tran end find v({{ output }}) at={{ end }}
echo "rest = $&rest"
echo "extreme = $&extreme"
echo "end = $&end"
destroy all
