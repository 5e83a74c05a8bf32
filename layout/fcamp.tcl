source [file join [file dirname [info script]] lib.tcl]

lay::generate {
    # nmos, from the bottom
    lay::row mirror n {MB11 MB10 MB14 MB15 | M10+M11 | MPD3 MPD2 MPD4 MPD5 MPD6}
    lay::row cascode n {M8P+M9P/2 | M8+M9 | M8P+M9P}
    lay::row input n {MB16 MB2 MB5 | M1+M2 | M3/2 MB1 M3}

    # pmos
    lay::row source p {M4+M5/2}
    lay::row source_upper p {M4+M5}
    lay::row cascode p {MB6 MB12 MB13 MPD1 | M6+M7 | MB17 MB18 MPD7 MPD8 MPD9}
    lay::row protect p {MB3 MB4 | M6P+M7P | MB7 MB8 MB9}

    lay::pairs {inp inn fl fr cl cr ol out mg mr sl sr}

    lay::ports {
        vdd top inout power
        vss bottom inout ground
        inp bottom input signal
        inn bottom input signal
        out top output signal
        ibias bottom input signal
        pd bottom input signal
    }
}
