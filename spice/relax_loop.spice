* =============================================================================
* relax_loop.spice    relaxation loop from DAC to comparator
* =============================================================================
.subckt relax_loop VDD VSS IB_CMP IB_OTA IB_DAC VREF VTH PRE PD CODE0 CODE1 CODE2 CODE3 CODE4 SLOW VTRI

XDAC    VDD VSS IB_DAC CODE0 CODE1 CODE2 CODE3 CODE4 IPUMP  idac
XPUMP   VDD VSS IPUMP SLOW PRE VREF VTRI                    charge_pump
XCAP    VTRI VSS                                            timing_cap
XBUF    VDD VSS VTRI VBUF IB_OTA VBUF PD                    ota
XCMP    VDD VSS VBUF VTH IB_CMP SLOW PD                     comparator

* wiring
CW_IPUMP  IPUMP  VSS  3f
CW_VTRI   VTRI   VSS  5f
CW_VBUF   VBUF   VSS  3f
CW_SLOW   SLOW   VSS  3f

.ends relax_loop
