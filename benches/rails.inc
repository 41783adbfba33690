* every node of the plot inside the rails
* The including deck names the check in rails with setcs. A DC sweep is
* checked row by row against the vdd of its row.
set wr_vecnames
set wr_singlescale
wrdata rails.txt all
unset wr_vecnames
unset wr_singlescale
set outside = ( `python3 $rails rails.txt` )
if $outside <> 0
  echo "rails: a node lies outside the rails, as rails.py says above"
  quit 1
end
