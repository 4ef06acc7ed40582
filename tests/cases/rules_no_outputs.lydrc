<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <text>
# no checks
deep
 </text>
</klayout-macro>
