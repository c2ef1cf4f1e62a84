# the platform's grid names its supply net and pin VDD; rename both for a block on another supply
set supply [[ord::get_db_block] findNet VDD]
if {$supply eq "NULL"} {
  error "supply: the grid has no net VDD"
}
$supply rename $::env(FLOW_SUPPLY)
foreach pin [$supply getBTerms] {
  if {![$pin rename $::env(FLOW_SUPPLY)]} {
    error "supply: pin [$pin getName] cannot be renamed"
  }
}
