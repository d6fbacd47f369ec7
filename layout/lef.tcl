gds readonly true
gds read ifchain.gds
load ifchain
select top cell
port makeall
lef write ifchain.lef -hide
quit -noprompt
