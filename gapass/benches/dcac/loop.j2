* loop_{{ tag }}: Middlebrook double injection at the EA-to-pass break, load {{ iload }} A
alter iload dc={{ iload }}
{{ middlebrook }}
alter iload dc=0
