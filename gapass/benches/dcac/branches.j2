* branches: IQ a second way, the sum of the currents of every terminal the block ties to VIN
destroy all
alter iload dc=0
op
{% for chunk in branch_chunks %}wrdata {{ o }}branches_{{ loop.index }}.txt {{ chunk }}
{% endfor %}
