namespace eval drogue {

    # g5v0d10v5 rules in microns, each {value rule} with the rule named as
    # Magic's full DRC reports it
    variable rules
    array set rules {
        grid              {0.005 x.1b}

        diff.width        {0.29  difftap.14}
        diff.space        {0.30  difftap.15a}
        diff.tap.space    {0.37  difftap.15b}
        tap.width         {0.15  difftap.1}
        ptap.nwell.space  {0.13  difftap.11}
        ptap.pdiff.space  {0.76  difftap.20}
        nwell.ntap.enc    {0.33  difftap.19}
        nwell.pdiff.enc   {0.33  difftap.17}
        nwell.ndiff.space {0.34  difftap.9}
        nwell.width       {0.84  nwell.1}
        nwell.space       {2.00  nwell.8}

        gate.length       {0.50  poly.13}
        poly.width        {0.15  poly.1a}
        poly.space        {0.21  poly.2}
        poly.diff.space   {0.075 poly.4}
        poly.endcap       {0.13  poly.8}
        diff.endcap       {0.25  poly.7}

        licon.size        {0.17  licon.1}
        licon.space       {0.17  licon.2}
        licon.diff.enc    {0.04  licon.5a}
        licon.diff.enc1   {0.06  licon.5c}
        licon.tap.enc1    {0.12  licon.7}
        licon.poly.enc    {0.05  licon.8}
        licon.poly.enc1   {0.08  licon.8a}
        licon.gate.space  {0.055 licon.11}
        pc.diff.space     {0.19  licon.14}
        pc.pdiff.space    {0.235 licon.9}

        li.width          {0.17  li.1}
        li.space          {0.17  li.3}
        li.licon.enc1     {0.08  li.5}
        li.area           {0.0561 li.6}

        mcon.size         {0.17  ct.1}
        mcon.space        {0.19  ct.2}
        met1.width        {0.14  met1.1}
        met1.space        {0.14  met1.2}
        met1.mcon.enc     {0.03  met1.4}
        met1.mcon.enc1    {0.06  met1.5}
        met1.area         {0.083 met1.6}

        via1.size         {0.26  via.1a}
        met1.via1.enc1    {0.03  via.5a}
        met2.width        {0.14  met2.1}
        met2.space        {0.14  met2.2}
        met2.via1.enc1    {0.03  met2.5}

        via2.size         {0.28  via2.1a}
        via2.space        {0.12  via2.2}
        met2.via2.enc1    {0.045 via2.4a}
        met3.via2.enc     {0.025 met3.4}
        met3.width        {0.30  met3.1}
        met3.space        {0.30  met3.2}
        met3.wide.space   {0.40  met3.3d}
        via3.size         {0.32  via3.1}
        via3.space        {0.08  via3.2}
        met3.via3.enc1    {0.03  via3.5}
        met4.via3.enc     {0.005 met4.3}
        met4.width        {0.30  met4.1}
        met4.space        {0.30  met4.2}
        met4.wide.space   {0.40  met4.5b}

        capm.width        {1.00  capm.1}
        capm.space        {0.84  capm.2a}
        met3.mimcap.enc   {0.14  capm.3}
        mimcap.mimcc.enc  {0.08  capm.4}
        mimcap.via3.space {0.08  capm.5}
        via2.mimcap.space {0.10  capm.8}
        met3.mimcap.space {1.34  capm.11}
        met4.mimcc.enc    {0.005 met4.3}
    }

    proc rule {name} {
        variable rules
        if {![info exists rules($name)]} {
            error "drogue: no rule named '$name' in the rule table"
        }

        # plain decimals only, as Tcl would read 017 as octal and 0x11 as hex
        set value [lindex $rules($name) 0]
        if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $value] || $value == 0} {
            error "drogue: rule $name in the rule table must be a positive number of microns, got '$value'"
        }
        return $value
    }

    proc rulename {name} {
        variable rules
        if {![info exists rules($name)]} {
            error "drogue: no rule named '$name' in the rule table"
        }
        return [lindex $rules($name) 1]
    }

    # a garbled table fails as it loads, before any cell is started
    foreach name [array names rules] {
        rule $name
    }
    unset -nocomplain name
}
